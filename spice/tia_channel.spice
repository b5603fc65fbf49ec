* tia_channel: one integrating transimpedance channel

.subckt tia_channel vdd vss elec boost gate col vreset ibias ioff bypass div4 div8 div16 div32
+ add subtract reset integrate select

* signal path
xinput vdd vss elec drain boost gate ibias bypass bypass_b div16 div32 tia_input
xmirror vdd vss drain iout bypass bypass_b div4 div4_b div8 div8_b div16 div16_b
+ div32 div32_b tia_mirror
xoffset vdd vss elec ioff ibias add add_b subtract subtract_b bypass bypass_b div4 div4_b
+ div8 div8_b div16 div16_b div32 div32_b tia_offset
xintegrator vdd vss iout node vreset reset reset_b integrate integrate_b tia_integrator
xreadout vdd vss node col select select_b tia_readout

* local complements
xinv_bypass vdd vss bypass bypass_b tia_inverter
xinv_div4 vdd vss div4 div4_b tia_inverter
xinv_div8 vdd vss div8 div8_b tia_inverter
xinv_div16 vdd vss div16 div16_b tia_inverter
xinv_div32 vdd vss div32 div32_b tia_inverter
xinv_add vdd vss add add_b tia_inverter
xinv_subtract vdd vss subtract subtract_b tia_inverter
xinv_reset vdd vss reset reset_b tia_inverter
xinv_integrate vdd vss integrate integrate_b tia_inverter
xinv_select vdd vss select select_b tia_inverter

.ends tia_channel
