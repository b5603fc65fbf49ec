Real-number model
=================

model/tia_channel.sv is a SystemVerilog model of one channel with real-valued currents and
voltages, run in Icarus (`iverilog -g2012`). The integration node
is a state variable that is advanced at every input edge and at least every 5 ns, so an
integration window is exact to the edge and a ramped input is followed within one step. Every
parameter has a typical default, taken from the model bench's fit at tt on the extracted channel,
so that a testbench can instantiate the module without a parameter file.

Ports
-----

===================================  ==========  ===============================================
port                                 type        function
===================================  ==========  ===============================================
reset                                logic       reset switch closed, channel side
integrate                            logic       integrate switch closed, else the current is dumped
select                               logic       column-select switch closed
bypass, div4, div8, div16, div32     logic       range, one-hot, channel side
add, subtract                        logic       offset mode, both low is off
elec_current                         real (A)    current leaving the elec pin, positive for oxidation
offset_current                       real (A)    current drawn out of the ioff pin
reset_level                          real (V)    the vreset pin
col                                  real (V)    column line, updated while select is high
===================================  ==========  ===============================================

The sequencer's reset_n and bypass_n are active low and must be inverted by the testbench, as
the core-logic drivers of tia_system do. col keeps its last read while select is low, so that a
read may be sampled on the clock edge that ends it.

Equations
---------

M2 carries

.. math::

   I_{M2} = \max\left(0,\; I_{in} + \begin{cases}
      g_{add} I_{off} & \text{add} \\
      -g_{sub} I_{off} & \text{subtract} \\
      I_{sink,div} & \text{off, divided ranges} \\
      0 & \text{off, bypass}
   \end{cases}\right)

While integrate is high and reset low, with x = v − v_reset, the node moves at

.. math::

   \frac{dv}{dt} = \frac{-I_{M2}}{C_{node}\,(1 - k_{bypass}\,x)} \quad\text{(bypass)},\qquad
   \frac{dv}{dt} = \frac{I_{M2}}{r_{div}\,C_{node}}\,(1 + k_{32}\,x\,[\text{div32}])
   \quad\text{(divided ranges)}

and it stops at BYPASS_FLOOR in bypass and at DIVIDED_CEILING in the divided ranges. When reset
opens, the node takes reset_level plus a normal sample of rms √(kT/C_node) from $dist_normal with
the seed SEED. While selected, the follower sees

.. math::

   v_{read} = v_{reset} + v_{ped} + x\,\frac{C_{node}}{C_{read}}, \qquad
   col = a_0 + a_1 (v_{read} - 1.25) + a_2 (v_{read} - 1.25)^2

clipped to COL_LOW and COL_HIGH. C_read is smaller than C_node because the follower's gate, held
in accumulation while its source is clamped, leaves accumulation when select rises. The highest-gain
transimpedance of the model is therefore t_int · a_1 / C_read.

Parameters
----------

===========================  ===================================================  ==============
parameter                    block simulation that fits it                        tt
===========================  ===================================================  ==============
NODE_CAPACITANCE             bypass ramp slope at 0, 15 and 30 nA, select low      278.5 fF
READ_CAPACITANCE             node at the read against the integrated charge        264.4 fF
NODE_CURVATURE (k_bypass)    quadratic term of the same fit                        0.0155 /V
READ_PEDESTAL                intercept of the same fit against reset_level         100 mV
RATIO_DIV4 to RATIO_DIV32    DC sweep of the input, offset off, node held          3.9995 to 31.996
SINK_DIV4 to SINK_DIV32      intercept of the same sweeps                          0.149 to 1.192 µA
OFFSET_GAIN_ADD, _SUBTRACT   R32 sweeps with 1.3 µA at the ioff pin                3.997, 4.009
DIV32_OUTPUT_SLOPE (k_32)    R32 output current against the held node, +4 µA       −1.36e−4 /V
DIVIDED_CEILING              same sweep, where the current falls 1 %               2.307 V
BYPASS_FLOOR                 bypass current at 6 nA against the held node          0.588 V
READOUT_OFFSET, _GAIN,       col against the node held through the reset switch,   1.956 V, 0.9919,
_CURVATURE (a_0, a_1, a_2)   select high, fitted from 0.6 to 2.0 V                 −5e−5 /V
COL_LOW, COL_HIGH            lowest and highest col of the same sweep              0.914, 3.246 V
TEMPERATURE                  the corner's temperature                              300.15 K
===========================  ===================================================  ==============

The bypass curvature is fitted where M2's drain and the electrode load the node, so it is left out
of the divided ranges. The divided ranges use the bypass C_node and C_read, which include M2's
drain and the mirror's bypass switch (about 9 fF by difference in the design notes, Integration
node capacitance). The model's R32 gain error is −6.2 % against −5.1 % from the linearity bench
at tt (see Records on the model). A divided-range capacitance has not been fitted, so how much of
the difference it explains has not been checked.

Model bench
-----------

The command bench `model` of signoff/tupintegrator.toml runs `python3 -m
tupintegrator.model_bench` at each corner. It builds its decks from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the channel is the extracted one and the level shifters and core-logic
drivers are their schematics. At each corner it runs, in this order:

1. model/dc.sp: DC sweeps of the channel with the node held through the reset switch and the
   current read at the vreset source.
2. model/charge.sp: three bypass transients (5 µs integration at 0, 15 and 30 nA, the charge of
   0, 3 and 6 nA over 25 µs), each read for 600 ns with select high.
3. The fit (tupintegrator/model_fit.py), which writes channel_parameters.json and
   channel_parameters.svh into the run folder.
4. model/tb_system.sv in Icarus: the model driven by rtl/tia_sequencer.sv with the system bench's
   stimulus (rst_n released at 0.2 µs, bypass, offset off, tint 25 µs, 0, 3 and 6 nA with 1 µs
   edges at 38 and 89 µs, col read at the 1st, 3rd and 5th rise of sample_done). The electrode's
   bias over 1 GΩ is added to the input, as it flows through M2.
5. model/system.sp: the same stimulus on tia_system, as the system bench.

It prints transimpedance_error_pct = (model / transistors − 1) × 100, judged by the row
model_agreement (±3 %), and the fitted capacitances, readout gain, R32 ratio and both
transimpedances. Any failed simulation, fit, compile or read exits non-zero. No value is kept
from one run to the next. One corner costs about 2.1 CPU-minutes on this machine (126 s at tt,
of which the transistor run takes about 75 s).

Results
-------

From `signoff sim signoff/tupintegrator.toml model --corner tt` and `--corner ss_cold,ff_hot -j 2`.
The signoff run of `.ci/run` on commit af6ad85 gave the same fits and errors of −0.4358, −0.4384
and −0.3643 % at tt, ss_cold and ff_hot.
signoff labels the row "met on the schematic" because the level shifters and kit cells of
tia_system are schematics. The channel itself is extracted.

=======  ========  ========  ============  =============  ===================  =======
corner   C_node    C_read    readout gain  model (mV/pA)  transistors (mV/pA)  error
=======  ========  ========  ============  =============  ===================  =======
tt       278.5 fF  264.4 fF  0.9919        0.09331        0.09372              −0.44 %
ss_cold  300.1 fF  286.9 fF  0.9906        0.08600        0.08638              −0.44 %
ff_hot   257.1 fF  241.6 fF  0.9919        0.10184        0.10221              −0.36 %
=======  ========  ========  ============  =============  ===================  =======

The model takes each level's charge at its steady value. On transistors the 0 to 3 nA step reads
0.0903 mV/pA and the 3 to 6 nA step 0.0971 at tt, because part of each step still sits on the
electrode's 10 pF during the sample that is read (design notes, Highest-gain curvature). The model
reads 0.0935 and 0.0931, and the whole-span figure agrees within 0.5 %.

Records on the model
--------------------

These records run on the model alone, with the parameters of a fresh model bench run at tt, and
write their results to build/model/.

`make model-linearity` sweeps every range over its span in 161 levels, each level read on the
second of two samples as a settled channel gives it: bypass from 0 to 9 nA at tint 25 µs, and
R4 to R32 over ±0.5, ±1, ±2 and ±4 µA at tint 1 µs with 1.3 times half the span added. The reset
noise is turned off (TEMPERATURE 0) for this record, because with it the divided ranges read
0.04 to 0.05 % from the noise of single samples alone. The nonlinearity is the worst deviation
from the endpoint line, in % of the output span. The gain error is against t_int / (250 fF × div),
as in the linearity bench. One run gave:

=======  ======================  ================
range    endpoint nonlinearity   gain error
=======  ======================  ================
bypass   0.153 %                 −6.89 %
R4       0.0013 %                −6.22 %
R8       0.0013 %                −6.22 %
R16      0.0013 %                −6.22 %
R32      0.0028 %                −6.23 %
=======  ======================  ================

The model's R32 figure comes from DIV32_OUTPUT_SLOPE and the readout's curvature, against
0.017 % from the linearity bench on transistors at tt over nine levels. The bypass figure is the
fitted bypass curvature.

`make model-noise` takes 20,000 highest-gain samples with no input (bypass, tint 25 µs, offset
off) and compares the spread of the reset level with √(kT/C_node) at 300.15 K and 278.5 fF. One
run gave 121.6 µV rms on the node against 122.0 µV (ratio 0.997) and 127.0 µV rms at col against
127.4 µV expected through C_node / C_read and the readout gain. The model carries no noise other
than kT/C, so this record checks the reset noise generator and its scaling, not the channel's
input noise, which the noise bench estimates on transistors.

Planted circuit fault
---------------------

The fault integration_capacitor_short (tests/cases/faults/integration_capacitor_short.patch) types
one side of Cint as 8.24 µm in place of 12.24 µm in the schematic and in the layout script. The
[[fault]] rebuilds with `make netlist layout` and must fail transimpedance_typical. On a patched
copy of the project at tt, the system bench read 0.1305 mV/pA (limit 0.09 to 0.11), and the model
bench fitted 203.7 fF for C_node and 189.7 fF for C_read (278.5 and 264.4 fF without the fault),
with the model at 0.1298 mV/pA against 0.1305 on transistors (−0.53 %).
