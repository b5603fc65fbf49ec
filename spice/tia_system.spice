* tia_system: the channel with its sequencer, core-logic buffers and level shifters

.subckt tia_system vdd vss vdd_logic elec col vreset ibias ioff rst_n
+ range0 range1 range2 offset0 offset1 tint0 tint1 saturated sample_valid sample_done

* the 24 MHz clock reaches only the sequencer's gates, so it stays digital. An analog clock would
* force two time steps every 42 ns in every transistor bench.
aclock clock_control d_clk clock
vclock_control clock_control 0 0
.model clock d_osc cntl_array=[-1 1] freq_array=[24e6 24e6] duty_cycle=0.5 init_phase=0

* sequencer, as XSPICE gates synthesised from the RTL
abridge_in [rst_n range0 range1 range2 offset0 offset1 tint0 tint1 saturated]
+ [d_rst_n d_range0 d_range1 d_range2 d_offset0 d_offset1 d_tint0 d_tint1 d_saturated]
+ logic_in
.model logic_in adc_bridge in_low={0.4*vdd_logic} in_high={0.6*vdd_logic}

xsequencer d_clk d_offset0 d_offset1 d_range0 d_range1 d_range2 d_rst_n d_saturated d_tint0 d_tint1
+ d_add d_bypass_n d_div16 d_div32 d_div4 d_div8 d_integrate d_reset_n d_done d_valid d_select
+ d_subtract tia_sequencer_logic

* register outputs at core-logic levels, with 3 ns edges into the kit buffers
abridge_out [d_reset_n d_integrate d_select d_bypass_n d_div4 d_div8 d_div16 d_div32 d_add
+ d_subtract d_valid d_done]
+ [q_reset_n q_integrate q_select q_bypass_n q_div4 q_div8 q_div16 q_div32 q_add q_subtract
+ q_valid q_done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=3n t_fall=3n

* core-logic drivers, inverting for reset and bypass, which leave the sequencer active low
xinv_reset l_reset q_reset_n vdd_logic vss sg13g2_inv_2
xbuf_integrate l_integrate q_integrate vdd_logic vss sg13g2_buf_2
xbuf_select l_select q_select vdd_logic vss sg13g2_buf_2
xinv_bypass l_bypass q_bypass_n vdd_logic vss sg13g2_inv_2
xbuf_div4 l_div4 q_div4 vdd_logic vss sg13g2_buf_2
xbuf_div8 l_div8 q_div8 vdd_logic vss sg13g2_buf_2
xbuf_div16 l_div16 q_div16 vdd_logic vss sg13g2_buf_2
xbuf_div32 l_div32 q_div32 vdd_logic vss sg13g2_buf_2
xbuf_add l_add q_add vdd_logic vss sg13g2_buf_2
xbuf_subtract l_subtract q_subtract vdd_logic vss sg13g2_buf_2
xbuf_valid sample_valid q_valid vdd_logic vss sg13g2_buf_2
xbuf_done sample_done q_done vdd_logic vss sg13g2_buf_2

* level shifters, one a control line
xshift_reset vdd vdd_logic vss l_reset reset tia_level_shifter
xshift_integrate vdd vdd_logic vss l_integrate integrate tia_level_shifter
xshift_select vdd vdd_logic vss l_select select tia_level_shifter
xshift_bypass vdd vdd_logic vss l_bypass bypass tia_level_shifter
xshift_div4 vdd vdd_logic vss l_div4 div4 tia_level_shifter
xshift_div8 vdd vdd_logic vss l_div8 div8 tia_level_shifter
xshift_div16 vdd vdd_logic vss l_div16 div16 tia_level_shifter
xshift_div32 vdd vdd_logic vss l_div32 div32 tia_level_shifter
xshift_add vdd vdd_logic vss l_add add tia_level_shifter
xshift_subtract vdd vdd_logic vss l_subtract subtract tia_level_shifter

xchannel vdd vss elec gate gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

* estimated wire loads of the control lines from the level shifters to the drawn channel
cwire_reset reset vss 3f
cwire_integrate integrate vss 3f
cwire_select select vss 3f
.ends tia_system

.include $ROOT/build/rtl/tia_sequencer_logic.spice
