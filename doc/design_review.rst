Design review
=============

The architecture was reviewed once before any circuit was designed, by reviewers who had only the
specification and the plan and who reported only faults they could show with numbers. A second
reading of the plan added case P1. The plan was fixed for each finding, no limit was eased, and each
row names the bench or run that covers it. The status column gives what the benches of the first
transistor cut showed, with the run that made the figure.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Bypass at tt with 250 + 15 fF on the node and a follower gain of 0.95 gives 0.0896 mV/pA,
       under the typical floor of 0.09.
     - blocking
     - MIM of 250 fF counting its perimeter, node parasitic at most 8 fF counting M2's drain,
       the switches and the follower's gate, readout gain at least 0.97.
     - system bench at every corner: 0.0939 mV/pA at tt, 0.0857 at ss_cold and 0.1036 at ff_hot,
       met on the schematic. The lower step is still 4 % compressed at tt (design notes).
   * - R2
     - A follower \|Vgs\| of 0.7 V was assumed, while slow hv PMOS at 0 °C needs 0.85 to 1.0 V, so a
       2.0 V node leaves 0.05 V for the column source at 3.0 V.
     - blocking at ss_cold
     - \|Vgs\| budgeted at 0.9 V, reset level 0.65 V in R4 to R32 and 1.85 V in bypass.
     - linearity bench at ss_cold: 0.046 % of full scale, met on the schematic. The crossing run
       (ss, 3.0 V, 0 °C, bcs MIM) is not run yet.
   * - R3
     - The −4 µA step in R32 takes M2 to 1.2 µA, where its gate must slew at 0.13 V/µs, and a booster
       of a few 10^6 rad/s lets the electrode move by 30 to 45 mV.
     - blocking
     - Booster unity-gain frequency of at least 1.5·10^7 rad/s at every corner, series RC zero at
       the lowest electrode pole, second pole above 1.5·10^8 rad/s.
     - electrode_step bench (both signs) and loop bench: at most 6.21 mV and at least 50.1°, met at
       every corner on the schematic.
   * - R4
     - A booster gain of 40 dB leaves a static electrode shift of 0.5 to 1.0 mV after the step,
       against a 1 mV band.
     - margin
     - Booster gain of at least 50 dB in R4 to R32.
     - electrode_step bench: settling at most 1.89 µs (ss_cold), met on the schematic.
   * - R5
     - An 8 µm² mirror unit at 31 nA gives a ratio σ of 1.7 to 2.0%, so mean plus 3σ is about 6.2%.
     - blocking
     - Unit of two 10 µm devices in series with W 0.8 µm (16 µm²), 32 separate instances.
     - division bench, 30 mismatch samples at tt: mean ± 3σ from −2.87 % to +2.41 %, met on the
       schematic.
   * - R6
     - The power table left out the PMOS copy of ioff that feeds the add-mode sink (5.2 µA).
     - margin
     - Row added. The reference and its copy run at a quarter of I_off with a 1:4 sink.
     - power bench: 98.8 µW at tt, met on the schematic.
   * - R7
     - After a change from R32 into bypass the electrode is 3 to 10 mV high and only the 1 GΩ pulls
       it back, so the third bypass sample reads 35 to 700 pA low while only two are marked invalid.
     - wrong data marked valid
     - The sequencer keeps samples invalid for 200 µs after a change into bypass, after power-up and
       after a saturated bypass sample.
     - the sequencer's invalid windows are in rtl/tia_sequencer.sv, and its self-checking bench
       (benches/sequencer_tb.sv, row sequencer_bench) checks each window's exact length. The
       range_change bench runs the R32 to bypass change on the extracted channel (row
       range_change_window).
   * - R8
     - An overload past −FS in R32 cuts M2 off and the booster discharges its compensation toward
       0 V, so the electrode falls about 0.5 V for 2 to 14 µs after the input returns.
     - margin
     - A floor on the booster output near M2's lowest operating gate voltage, and subtract mode's
       ioff kept below the smallest input by the range's lowest I_M2.
     - one scratch run of R32 at −6 µA for one sample at tt: the floor held M2's gate at 0.74 V and
       the electrode was back within 1 mV 1.83 µs after the input returned. No bench row yet.
   * - P1
     - In bypass a 20 nA spike drives M2's gate to vdd. When the dump switch then ties M2's drain to
       1.85 V, the electrode overshoots by about 100 mV and the 1 GΩ needs over 1 ms to bring it back,
       far past the 200 µs invalid window.
     - wrong data marked valid
     - A ceiling on the booster output in bypass, just above M2's gate voltage at full scale, and
       an invalid window set from an overload-recovery run at the worst corner.
     - overload bench and its own row (recovery within the 200 µs invalid window): 16.5 µs at tt,
       26.4 µs at ff_hot, met on the schematic. At 9 nA the ceiling carries 4.3 pA at tt and 1.4 nA
       at ff_hot (scratch DC sweeps).

First-cut review
----------------

The first transistor cut was reviewed on its netlists, figures and crossing runs (cases C1 to C6),
and its planned repairs were read once more (C7). The repairs changed the input and offset blocks.
Figures are from the schematic (estimated wire loads): the corners tt, ss_cold and ff_hot from the
`.ci/run` of commit c0da941 named in the README, the crossings from `make crossings` on the same
netlists (design notes).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C1
     - In the system bench the 0 to 3 nA step read 0.0896 against 0.0980 mV/pA for the 3 to 6 nA
       step at tt, and 0.0888 against 0.1174 at ff, 3.0 V, 70 °C with bcs passives.
     - margin
     - Cause: the bypass loop settled with a time constant of 7 to 12 µs after a step, so part of
       the step's charge stayed on the electrode through the next sample; the node and readout are
       linear to 0.03 %. The bypass booster runs three times the current, which shortens it.
     - highgain bench and its row highgain_nonlinearity (at most 1 % of full scale, every corner):
       0.18 % at tt, 0.12 % at ss_cold, 0.62 % at ff_hot, and 0.14 to 0.60 % at the crossings.
   * - C2
     - The 4 µA step settled in 2.04 µs at ss, 3.0 V, 70 °C with wcs passives.
     - blocking
     - Compensation switched with the range: 0.27 µs in R16 and R32, longer in R4 and R8.
     - electrode_step bench, the row electrode_settling_hot (ss_cold's process, supply and passives
       at 70 °C): 1.63 µs; 1.53 to 1.57 µs at tt, ss_cold and ff_hot, 1.46 to 1.67 µs at the
       crossings, with at least 56.5° in the loop bench.
   * - C3
     - 841 µm² of compensation MIM plus 165 µm² of Cint, against about 340 µm² a channel.
     - blocking tiling
     - A 300 µm² hv NMOS gate capacitor; Cint is the only MIM (165 µm²).
     - loop bench at every corner and crossing (at least 56.6° at the crossings) and the overload
       bench for the floor case.
   * - C4
     - Power-up from zero supplies was not shown; a ramp stopped with 'timestep too small'.
     - blocking start-up
     - startup bench: both supplies ramp in 10 µs with the sequencer acting. The stop came from
       ngspice's default chgtol, which is more charge than most nodes hold (design notes).
     - rows startup_settling (at most 200 µs) and startup_first_valid (at most 1 % of full scale):
       11.4 to 16.7 µs and at most 0.0002 % at tt, ss_cold and ff_hot (signoff run of commit
       1542854), 10.9 to 12.6 µs at the crossings.
   * - C5
     - The linearity bench stopped at 0.27 µs with 'timestep too small' at the three 70 °C, 3.0 V
       crossings.
     - blocking corners
     - Cause: the PMOS copy of ioff floated in deep triode behind an open switch. The copy now
       feeds its diode in every mode. `make crossings` runs the shortest benches at five crossings.
     - `make crossings` on this revision: every row met at the five crossings (design notes list
       each figure).
   * - C6
     - The electrode sat at 0.739 V in bypass and 0.643 V in R32 at tt, and the offset mirrors
       started from the rails when switched on.
     - wrong electrode potential
     - The same booster current density in every mode, and offset mirrors kept biased with their
       outputs steered.
     - bias bench, row electrode_bias_spread (at most 5 mV): 2.3 to 3.7 mV at tt, ss_cold and
       ff_hot and at the crossings. range_change bench, row range_change_window: 53.9 to 57.4 % of
       the window at tt, ss_cold and ff_hot, at most 63.7 % at the five crossings. At ss, 3.0 V,
       70 °C (wcs) the bench first stopped at R32 into bypass: the ceiling's reference copy
       floated behind its open switch; the switch is gone and the copy feeds its reference in every
       mode (61.8 % there).
   * - C7
     - R32 with the offset off at zero input left M2 at 0.6 nA, an estimated 10 to 25° of margin.
     - blocking an allowed mode
     - A standing sink of the range's lowest current when a divided range has the offset off.
     - loop bench cases r4_off, r32_off, r4_subtract and r32_subtract at every corner (the worst
       case at ff_hot is R4 subtract at 56.5°). Row phase_margin_mismatch: at least 57.6° over
       30 samples at tt (`signoff sim ... loop bias --corner tt --samples 30`, after the nodesets of
       F3).

Review of the repairs
---------------------

The repairs changed the topology of the input and offset blocks, so they were reviewed once more
by a reviewer who had no part in them and worked concrete cases through the netlists and benches.
Three faults were reported, with simulated figures at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - Bypass with 2 nA of offset switched on: the steered sink output swings 1.8 to 2.2 V onto the
       electrode (+1.8 mV, about 18 fC), and the electrode needs 28.5 µs (38 µs at ff_hot) to come
       within 1 mV. The third sample after the change, the first marked valid, read 14.1 mV (1.6 %
       of full scale) off its settled value, 33 mV at ff_hot.
     - wrong data marked valid
     - The sequencer waits 200 µs after an offset change at the highest gain, as after a change
       into bypass. Parking the off sink output at the electrode's potential would shorten it and
       is not done yet.
     - range_change bench: its bypass add on and off events are judged against the 200 µs wait.
       The sequencer's bench checks the wait (8 invalid samples at 25 µs after an offset change in
       bypass, each way).
   * - F2
     - Noise at 9 nA in bypass: with the pull-up gone, the three mirrored load units pass the ibias
       diode's noise again (2.39 pA of the 5.03 pA window noise, the boosters 3.03, M2 2.22). The
       bench's ibias is noiseless, so a bias source as noisy as that diode would add about 2.4 pA,
       an estimated 5.7 pA at tt and 5.8 pA at ff_hot against 6 pA before extraction.
     - margin on the noise row
     - The noise bench now draws ibias through a real source, an NMOS mirror output degenerated by
       1 MΩ, and the README states that requirement on the array's bias source. With an
       undegenerated 2/8 NMOS output the row is missed (6.20 pA at tt, scratch run), so the
       finding is shown, not only estimated. A bias line held during the window would remove
       the dependence (4.61 pA at tt with a noiseless line, scratch run); it is not built.
     - noise bench at every corner with the degenerated source: 5.33 pA at tt, 5.37 at ss_cold,
       5.44 at ff_hot on the schematic (`signoff sim ... noise --corner tt,ss_cold,ff_hot`).
       Met with a stated requirement on the source; the margin to 6 pA is 9 % before extraction.
   * - F3
     - Under 30 mismatch samples at tt two operating points of the bias bench failed (R32 off in
       sample 9, R16 add in sample 21), and the bench still printed a spread without them. A
       transient of sample 21 settled normally, so the failure is numerical.
     - rows not measured, a case missing
     - The bias and loop benches start every case with its levels at zero, so a failed operating
       point is flagged, and the bias bench uses gear for ngspice's transient fallback.
     - bias and loop benches with 30 samples at tt. A failing loop case ended in ngspice's transient
       fallback mid-slew (the electrode at 1.60 V, M2's gate at 0.25 V, not a DC point). Nodesets
       on M2's gate and the booster's drain as well, a 1 TΩ node shunt in those two benches and a
       1 ms fallback (design notes, Operating points under mismatch and at ss_cold). Figures in
       the README's results, from the signoff run.

Drawn channel
-------------

Case C8 of the plan review, on the bypass node's wiring, was worked through on the drawn channel.
Figures are from the extracted layout at tt (`signoff sim` of the node_capacitance bench in
signoff/tia_channel.toml and of the system bench in signoff/tupintegrator.toml).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C8
     - With the schematic's 12.86 µm MIM the extracted integration node carried 297.7 fF in bypass
       against 283.1 fF on the schematic, and the typical transimpedance fell from 0.0939 to
       0.0911 mV/pA (0.0899 before the ports and control lines were moved, design notes).
     - margin on transimpedance_typical
     - M2's drain pin sits at the top of the input block, the mirror's bypass switch and output
       unit at the foot of the mirror, the readout and the integrate and dump gates between them,
       and Cint over the foot of the mirror: 33 µm of Metal4 from M2's drain to the bypass switch, 5 µm on to the
       integrate gates, 17 µm from the node to the follower. The node's buses lie away from iin,
       and Cint's MIM is trimmed to 12.24 µm (225 fF).
     - node_capacitance bench and its row in signoff/tia_channel.toml (270 to 291 fF at tt):
       278.2 fF extracted. System bench: 0.0937 mV/pA at tt with the channel extracted (0.09 to
       0.11 row; signoff's table says met on the schematic, because the level shifters and the
       core-logic drivers are schematics).

Sequencer
---------

Case C9 of the first-cut review was worked through when the sequencer was completed. The status
comes from the sequencer bench (`signoff sim signoff/tupintegrator.toml sequencer`).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C9
     - The column converter reports sample k's saturation only during sample k+1, but the
       sequencer sampled the flag at the last read clock and decided validity at the start of
       the sample, so sample k+1 was marked valid while the electrode was still 3.7 to 9.7 mV
       below its bias (11 to 36 µs to recover at the crossings). Outside bypass the flag was
       ignored, while one R32 overload at −6 µA took 1.83 µs to recover against a 1.67 µs sample.
     - wrong data marked valid
     - The flag is latched on every clock edge of a sample. A flag seen up to the edge on which
       select rises makes the sample in progress invalid, and any flag in a sample starts a
       window at its end: 200 µs if that sample or the one it reports ran in bypass, 10 µs in the
       divided ranges. The flag's timing is in the datasheet (Timing).
     - sequencer bench, row sequencer_bench: exact window lengths after a bypass overload (9
       samples at 25 µs, 121 at 1 µs), an R32 and an R4 overload (7 samples at 1 µs) and a flag
       past its deadline (1 valid, then 6 invalid), and 60 random changes and flags: 0 failures
       in the signoff run of `.ci/run` on commit af6ad85, met.

Review of the saturation flag
-----------------------------

The flag's new protocol changed the sequencer's behaviour, so it was reviewed by a reviewer who had
no part in it and worked concrete cases through the RTL, its gate netlist in Icarus and three
scratch transistor runs of the extracted channel (phases driven with the sequencer's timing, R32
and R4 at tint 1 µs). Three faults were reported. Figures of the first two are from those runs at
tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - A flag that arrives during the read of sample k+1 leaves k+1 marked valid, because validity
       is decided at the start of the read. R32 with −6 µA for one sample: the electrode is back
       within 1 mV 1.31 µs after the input returns (1.33 µs at ss_cold, 1.10 µs at ff_hot), and
       sample k+1 reads 64.6 mV high, about 6.8 % of the ±4 µA span (46.6 mV at ss_cold, 26.6 mV
       at ff_hot).
     - wrong data marked valid
     - A deadline for the converter: the flag of sample k must be high on a clock edge of sample
       k+1 no later than the edge on which select rises (27 clocks at 1 µs). A later flag cannot
       withdraw k+1, and it still starts the window for the samples after it. The datasheet states
       the deadline (Timing).
     - sequencer bench: the converter model meets the deadline, and a case with the flag past the
       deadline checks the window that follows (0 failures in the signoff run on commit af6ad85).
   * - S2
     - An underrange was never flagged: the bench's converter flagged only reads near the top of
       a divided range, so an R32 sample at −6 µA (read 0.51 to 0.60 V below the quiet level, past
       −FS) gave no window, and the next sample, 64.6 mV off, was marked valid.
     - wrong data marked valid
     - `saturated` is defined as a read outside the range's output span at either end, and the
       bench's converter flags both ends, with the R32 −6 µA case and a bypass case past full
       scale.
     - sequencer bench (7 invalid samples after the R32 −6 µA sample, 9 after the bypass one; with
       the old top-only converter 16 failures). No transistor bench drives the flag in a divided
       range yet (signoff/pending).
   * - S3
     - The reset test passed with the reset of settle_left or invalid_left removed (0 unknown
       outputs, while the main bench failed about 8,300 times), because it changed a setting or
       pulsed the flag about one clock in ten, so no window expired and sample_valid was never high.
     - verification gap
     - After each reset the settings are held for more than 4,800 clocks and two samples, in bypass
       and in a divided range, random changes are rare, and a test in which sample_valid is never
       high fails.
     - reset test (row sequencer_reset): 0 unknown outputs in the signoff run on commit af6ad85.
       With the reset of settle_left or of invalid_left removed (scratch copies) it now reports
       11,494 and 209.

The reviewer also checked and found sound: the phase timing, the flag latching, the divided
window against the measured recovery (the first valid sample after a flag starts 11.67 µs after
the flagged sample ends, against at most 1.95 µs of recovery in the runs), flags held over several
samples, a range change in the same sample as a flag, the first sample after reset, tint changes,
the gate netlist of `make rtl` (converted back to Verilog, it passes the bench and the reset test),
and the post steps of the range-change, start-up and overload benches. A flagged bypass sample at
25 µs now leaves 231 µs before the first valid sample, against 205 µs before. A 200 nA bypass
overload, which takes 345 µs to recover (a scratch run of the extracted channel, still open in
signoff/pending), is not covered either way. Not checked: R4 at ss_cold and ff_hot, R8 and
R16, subtract mode, a negative input in bypass, a bypass overload at tint 1 µs on transistors.
