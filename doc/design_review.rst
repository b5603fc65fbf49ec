Design review
=============

The architecture was reviewed once before any circuit was designed, by reviewers who had only the
specification and the plan and who reported only faults they could show with numbers. A second
reading of the plan added case P1. The plan was fixed for each finding, no limit was eased, and each
row names the bench or run that covers it. The status column gives what the benches of the first
transistor cut showed, with the run that made the figure.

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
     - A follower |Vgs| of 0.7 V was assumed, while slow hv PMOS at 0 °C needs 0.85 to 1.0 V, so a
       2.0 V node leaves 0.05 V for the column source at 3.0 V.
     - blocking at ss_cold
     - |Vgs| budgeted at 0.9 V, reset level 0.65 V in R4 to R32 and 1.85 V in bypass.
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
     - the sequencer's invalid window is in rtl/tia_sequencer.sv. Its self-checking bench and the
       transistor run of the R32 to bypass change are not built yet.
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
