# tupintegrator

tupintegrator is one integrating transimpedance channel for a high-density electrochemical
microelectrode array, in IHP SG13G2 on sg13_hv MOS at 3.0 to 3.6 V and 0 to 70 °C. It gives
0.1 mV/pA at its highest gain (tint 25 µs, bypass) and a ±4 µA bipolar range at 600 kS/s
(tint 1 µs, division 32), for fast-scan cyclic voltammetry and single-vesicle amperometry.
The transimpedance is tint / (Cint × div).

A regulated cascode holds the electrode at its bias while its common-gate device M2 passes the
electrode current. A cascoded PMOS mirror divides that current by 4, 8, 16 or 32 (or is bypassed),
a bipolar offset current is added at the electrode for bipolar ranges, and the result is integrated
on a 250 fF cap_cmim that a source follower puts on a shared column line. A SystemVerilog sequencer
in the 1.2 V core logic runs reset, integrate and read through level shifters.

The electrode sits at the same potential in every range and offset mode (within 4 mV on the
schematic): in bypass the booster runs three devices' worth of current at the same density, and
its gain is limited by a resistor to a follower of the electrode. The booster's compensation is a
300 µm² MOS gate capacitor with a series resistor that is shortened in R16 and R32, so the only MIM
of the channel is Cint. In a divided range with the offset off, a standing sink from the bias keeps
M2 at the range's lowest current (0.15, 0.3, 0.6 or 1.2 µA), and the offset mirrors stay biased
while off, with their unused outputs steered to a rail.

```
                    vdd                          vdd
                     |                            |
          ioff -> [tia_offset]            [tia_mirror] div 4/8/16/32 or bypass
                     |                       ^    |
 electrode -- elec --+-- M2 (drain) ---------+    | iout
   10 pF || 1 GOhm   |    ^ gate                  v
                     +-> booster         [tia_integrator] -- node -- [tia_readout] -- col
                        [tia_input]        250 fF MIM, reset to vreset        follower, select
                                                 ^
 clk -> [tia_sequencer] -> sg13g2_buf_2 -> [tia_level_shifter] -> reset, integrate, select, range, offset
```

## Results

Figures from one run of `.ci/run` (`signoff run signoff/tupintegrator.toml`) on a clean clone of
commit c0da941, on the schematics (transistor level with estimated wire loads, no layout extracted
yet), at the corners tt (3.3 V, 27 °C), ss_cold (3.0 V, 0 °C, wcs passives) and ff_hot (3.6 V,
70 °C, bcs passives). The bench that makes each figure is named in parentheses. That run ended
with the row phase_margin_mismatch not measured (see signoff/pending), so it did not sign off.
Rows that are not met or not built yet are listed in [signoff/pending](signoff/pending), which CI
prints. The crossings of the specification's ranges are recorded in doc/design_notes.rst.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| transimpedance, typical (system) | 0.09 to 0.11 mV/pA | 0.0939 | (tt only) | met |
| transimpedance, every corner (system) | 0.08 to 0.12 mV/pA | 0.0939 | 0.0858 at ss_cold | met |
| input noise estimate (noise) | at most 6 pA rms | 5.19 | 5.30 at ff_hot | met |
| input noise, stretch | at most 3 pA rms | 5.19 | 5.30 at ff_hot | stretch, not met |
| endpoint nonlinearity, R32 (linearity) | at most 1 % of full scale | 0.030 | 0.039 at ss_cold | met |
| gain error, R32 (linearity) | reported | −4.8 % | −13.1 % to +5.1 % | reported |
| electrode deviation, 4 µA step (electrode_step) | at most 10 mV | 5.99 | 6.56 at ff_hot | met |
| electrode settling to 1 mV (electrode_step) | at most 2 µs | 1.55 | 1.57 at ss_cold | met |
| electrode settling, ss_cold at 70 °C (electrode_step) | at most 2 µs | | 1.63 (ss, 3.0 V, 70 °C) | met |
| booster phase margin (loop) | at least 45° | 58.7 | 56.5 at ff_hot | met |
| booster phase margin, 30 mismatch samples (loop) | at least 45° | | 56.7 over 27 samples | not measured, pending |
| division-32 ratio, mean ± 3σ of 30 samples (division) | within ±6 % | −2.57 to +3.03 | (tt only) | met |
| power, R32 at +4 µA (power) | at most 150 µW | 136.5 | (tt only) | met |
| overload recovery (overload) | at most 200 µs | 13.6 | 22.5 at ff_hot | met |
| highest-gain nonlinearity, 0 to 9 nA (highgain) | at most 1 % of full scale | 0.18 | 0.62 at ff_hot | met |
| electrode bias spread over every mode (bias) | at most 5 mV | 2.95 | 3.73 at ff_hot | met |
| start-up, electrode within 1 mV (startup) | at most 200 µs | 11.4 | 16.6 at ss_cold | met |
| start-up, first valid sample (startup) | at most 1 % of full scale | 0.0001 | 0.0002 at ff_hot | met |
| range and offset changes, share of the invalid window (range_change) | at most 100 % | 55.4 | 57.4 at ss_cold | met |
| electrode bias, 3σ of 30 samples (bias) | reported | | | not measured: 2 samples lost an operating point |
| R32 add-mode offset current, mean ± 3σ of 30 samples (offset) | reported | −4.32 to +4.55 % | (tt only) | reported |
| planted fault: compensation capacitor a tenth of its width (loop) | caught | 22.3° | 16.4° at ff_hot | caught in a scratch run; the run above planted an earlier fault (see design notes) |
| model agreement, sequencer bench and reset, flow slack and routing | see the limits file | | | not built, pending |

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the IHP
SG13G2 kit in `$PDK_ROOT`, ngspice, xschem, Icarus Verilog and Yosys):

```
bash .ci/run        # installs what the project uses, builds everything, runs the tests and signoff
make sim            # the main job: the whole channel with its sequencer at the typical corner
```

`make test` is the test command that `.ci/run` calls: pytest, then `signoff run` on each
configuration in signoff/, then the pending list.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list, which CI prints after the run. The locked rows of the specification are in
signoff/tupintegrator.limits.toml, copied unchanged from the lock.

## Simulation

Every bench is a plain ngspice deck that signoff runs with the kit's models at each corner. The
configuration adds `gmin=1e-15 rshunt=1e15` to every run, because the default gmin of 1e-12 S puts
picoamperes on every junction of a channel whose signal is a few nanoamperes. The start-up bench also
sets chgtol to 1e-18 C, and the benches that run the sequencer in a divided range limit the step to
20 ns (design notes). In the system,
linearity and power benches the sequencer runs as XSPICE gates and flip-flops that Yosys
synthesises from rtl/tia_sequencer.sv, ahead of kit sg13g2_buf_2 and sg13g2_inv_2 drivers at
vdd_logic and one level shifter for each control line. The noise figure is an estimate from
`.noise` of the integration-node current, weighted by the 25 µs window, plus the reset kT/C.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf schematics, netlisted by `make` into build/xschem/ |
| spice/ | `tia_channel` and `tia_system`, hand-written SPICE above the leaves |
| benches/ | one ngspice deck for each row |
| rtl/ | the sequencer |
| tupintegrator/ | measurement code, and the post steps of the benches |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the design review, the design notes and the datasheet |
