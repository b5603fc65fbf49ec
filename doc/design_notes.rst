Design notes
============

Each note is a failure met while the channel was designed, with its cause and the fix. Figures come
from schematic simulations (transistor level, estimated wire loads) at the corner named, in runs of
`signoff sim` on the bench named, unless a note says otherwise.

Regulated-cascode input (tia_input)
-----------------------------------

Slow booster channel
   A booster of L 8 µm, chosen for lower flicker noise, cut the margin at R32 and +FS to 13 to 26°,
   because the slow channel of a long device adds phase near the 8 MHz crossover. L is 2 µm.

Compensation zero over corners
   An rhigh series resistor (−2300 ppm/K, ±25 % over corners) moved the zero far enough to squeeze
   the margin at both ends of the ranges. The resistor is rppd.

Falling step too slow at ss_cold
   With a compensation time constant of 0.50 µs the 0 to −4 µA step settled in 2.13 µs at ss_cold.
   Cc 1.27 pF with Rc 308 kΩ (0.39 µs) gives 1.86 µs.

Floor device in the signal path
   A floor driven from a replica of M2 conducted in normal operation and cut the booster gain to
   35 dB. The floor is now a weak follower from the cascode bias, active outside bypass only.

Shunt capacitance on the compensated node
   The bypass gain-limiting resistor loaded the compensated node with its own capacitance in the
   divided ranges. Its switch is now on the `boost` side.

Ceiling clamped early
   The bypass ceiling PMOS with its body at vdd clamped at 1.84 V because of body effect. It has its
   own n-well tied to `boost`.

Bypass loop unstable at full booster gain
   With the whole booster gain the bypass loop had two poles of similar frequency. A 0.9 MΩ shunt
   first lowered the gain so that the electrode pole dominated. The rhigh pull-up of the bypass load
   (see Bypass noise) now sets the gain near 25 dB instead.

Ceiling active at full scale
   The first ceiling followed the replica with no offset. At tt with 9 nA in bypass it drew 109 nA
   of the booster current with M2's gate on it (1.32 V), the electrode fell 4.4 mV below its bias
   and the noise estimate at 9 nA rose to 7.5 pA rms against 3.9 pA at zero input. The ceiling now
   sits on its own reference, 0.35 µA from the ibias mirror into 1.2 MΩ of rhigh on top of the
   replica, switched in bypass only. At 9 nA it carries 4.3 pA at tt, 8 fA at ss_cold and 1.4 nA
   at ff_hot (scratch DC sweeps), where rhigh's bcs corner and the 70 °C slope lower it.

Soft ceiling after an overload
   A ceiling gate taken from a tap of the bypass shunt clamped softly, so the gate sat high when the
   dump switch restored M2's drain, M2 overcharged the electrode, and only the 1 GΩ pulled it back
   (+13.8 mV, 193 µs to recover). The fixed-offset reference above replaced it, and every overload
   case now recovers from below.

Bypass noise
   The booster's mirrored load multiplied the bias diode's noise by 3.5 and the booster was small
   (window-weighted at 9 nA and tt: booster 5.2 pA, of which 4.1 flicker, bias diode 3.7, M2 2.6).
   In bypass the mirrored load is switched out for a 300 kΩ rhigh pull-up, the gain-limiting shunt is
   gone, the replica gets a matching pull-up so that the ceiling tracks the booster, and the booster
   is 18/4 with four fingers (72 µm²). The estimate fell to 5.16 pA at tt. The pull-up was later
   replaced by the threefold booster (see Electrode bias different in bypass), which brings the
   ibias diode's noise back through the load units (F2 of the design review).

Floor inside the reference stack
   The ceiling's offset resistor first sat inside the cascode_bias stack, lifted the floor into the
   signal range and collapsed the booster gain (the electrode spread from 0.634 to 0.652 V over R4
   to R32). It has its own switched branch.

Electrode under 0.55 V at ff_hot
   A 20/4 booster put the electrode at 0.549 V outside bypass at ff_hot. The booster is 18/4, and
   with the replica at 9/4 the loop bench's operating point failed at ss_cold, so the replica is
   10/4.

Electrode bias different in bypass
   The first cut held the electrode at 0.739 V in bypass and 0.643 V in R4 to R32 at tt (0.730
   against 0.557 V at ff_hot), because the booster ran at about 6 µA from the bypass rhigh pull-up
   and at 2 µA from the mirrored load elsewhere, and the electrode sits at the booster's Vgs. In
   bypass a second booster device of twice the width (36/4) now joins the first with two more load
   units, so the booster runs at three times the current at the same density and the same Vgs. The
   bypass gain is set by 50 µm of rhigh from `boost` to a PMOS follower of the electrode, whose
   level tracks the electrode over corners, so the limit draws little current at the bias. The bias
   bench gives a spread of 2.9 mV over every range and offset mode at tt, 2.3 mV at ss_cold and
   3.7 mV at ff_hot, and 2.9 to 3.7 mV at the crossings; the rest is the bypass add case, where M2
   carries 5 nA more. The noise estimate is 5.19 pA rms at tt, 5.25 at ss_cold and 5.27 at ff_hot,
   within 0.15 pA of the first cut's.

Compensation on a MIM
   The series RC at `boost` used a 29 µm by 29 µm cap_cmim (841 µm²), which with Cint's 165 µm²
   is three times the channel's share of the chip's recommended MIM area (rule MIM.gR, 174,800 µm²
   over 512 channels). The capacitor is now an hv NMOS gate capacitor of 300 µm² (1.26 pF) with its
   source and drain on the switched bottom node. Its gate sits at M2's gate, above 1.1 V in every
   range, and near 0.6 to 0.8 V on the floor during an overload, where about 80 % of it is left. The
   channel's MIM is Cint alone.

Settling at the slow, hot crossing
   With one compensation time constant of 0.39 µs the 0 to −4 µA step settled in 2.04 µs at ss,
   3.0 V, 70 °C with wcs passives. A time constant near 0.29 µs suits R16 and R32, where the step is
   judged, but leaves R4 at −FS near 43° at ff_hot by estimate. The compensation resistor is now an
   rppd of 410 µm (211 kΩ, 0.27 µs with the gate capacitor) with 65 µm of rhigh in series that
   div16 and div32 short, so R4 and R8 keep a longer time constant. The step settles in 1.53 to
   1.63 µs at tt, ss_cold and ff_hot, their 70 °C variants included, and in 1.46 to 1.67 µs at the
   crossings; the worst loop margin is 56.5° (R4 in subtract mode at its lowest current, ff_hot).

Highest-gain curvature
   In the system bench the 0 to 3 nA step read 0.0900 mV/pA and the 3 to 6 nA step 0.0978 at tt.
   A bench that saved the inner nodes compared the charge that M2 delivered with the node and the
   column: the node followed the charge to 0.03 % and the column the node to 0.02 %, at tt and at
   the crossings, while the charge fell short of the input by 0.22 % at tt and 1.35 % at ff, 3.0 V,
   70 °C with bcs passives. After a step from 0 to 2.25 nA the bypass loop settled with a time
   constant of 7.3 µs at tt and 11.7 µs at that crossing, so the electrode still moved by 0.08 to
   0.33 mV during the sample that was read, and 0.8 to 3.3 fC of the step stayed on the 10 pF.
   Holding each level for two unread samples brought the curvature to 0.12 %. The follower's
   accumulated gate, the column source's headroom, the switches' charge injection and the node's
   junctions were each within those shares, so the readout and integrator were left as they were.
   The threefold bypass booster shortens the loop's settling, and the highest-gain bench (five
   levels, each read one sample after its edge) gives 0.23 % of full scale at tt and at most
   0.60 % at the crossings (ff, 3.0 V, 70 °C, bcs passives).

Integration node capacitance
   The node holds 262.5 fF at the read at tt, 12.4 fF beyond the MIM against a budget of 8 fF. A
   deck of the integrator and readout alone gives 253.5 fF, so about 9 fF lies on M2's side in
   bypass (M2's drain, the mirror's bypass switch and the estimated wiring), by difference rather
   than by a direct measurement. The typical transimpedance keeps 4 % over its floor; the layout
   must hold this node's wiring short.

Division mirror and offset (tia_mirror, tia_offset)
---------------------------------------------------

PMOS switch at M2's drain
   A PMOS between `drain` and the mirror gate leaked 11 to 22 pA into `drain` in bypass at ff_hot,
   because it sat at Vsg = 0, and at W 2 µm, L 2 µm it could pass only about 8 µA through body
   effect. It is an NMOS of W 1 µm, L 0.45 µm driven by bypass_b, which leaks a few fA.

Gate-induced leakage of the output cascode
   With its gate at vdd in bypass the output cascode put 7.8 pA into `out` at ff_hot with the node at
   0.85 V. An NMOS in series with the output, off in bypass, leaves fA. It costs top headroom, which
   is 1.97 V at ss_cold.

Bypass node capacitance
   A bypass transmission gate and W 2 µm switches put 5.5 fF on the bypass node. One small NMOS
   (it carries at most 10 nA) and W 1 µm switches give 2.8 fF.

Offset matching
   Add-path units of 8 µm² gave σ of 2.3 % and 4.6 % at 1.3 µA and 0.16 µA. The units are W 4 µm,
   L 8 µm (32 µm²).

Floating copy at the first add edge
   The linearity bench stopped at 0.27 µs with 'timestep too small' at `elec` at the three 70 °C,
   3.0 V crossings, at the sequencer's first change from bypass into R32 with the offset added. With
   add off, the switch behind the PMOS copy of ioff was open, so the copy's drain floated at vdd and
   the copy sat in deep triode with 0.6 µV across it, held only by the switch's leakage. Any one of
   chgtol 1e-12, the switch removed, the copy shortened or ioff at zero let the run pass, and a cut
   of the deck failed at 27 °C and at 3.3 V too, so the corners that fail depend on the step history
   before the edge. The copy now feeds the NMOS diode in every mode and no node floats behind an
   open switch; the six linearity runs (tt, ss_cold, ff_hot and the three crossings) complete.

Mirrors at the rails while off
   With the offset off, the sink diode sat at vss and the source mirror's gate at vdd, so switching
   the offset on at the highest gain with 5 nA had to charge about 0.19 pF of gate from the pin
   current, an estimated 100 to 200 µs against the sequencer's two-sample window of 51 µs. Both
   mirrors now stay biased and only their outputs switch: an off output is steered to a rail (the
   sink's to vdd, the source's to vss). In a scratch transient of the channel the electrode is back
   within 1 mV 16.2 µs after add is switched on in bypass at 5 nA and 13.5 µs after it is switched
   off at tt (20.8 µs both ways at ff_hot), and 1.14 and 1.05 µs in R32 at 5.2 µA against a 3.3 µs
   window. The steered currents cost 22 µW in the power bench (121.1 µW at tt).

Loop at zero current in a divided range
   With the offset off in a divided range, M2 carried only the electrode's leakage (0.6 nA), where
   the compensated loop has an estimated 10 to 25° of margin. A standing sink from ibias now keeps M2
   at the range's lowest current (0.15, 0.3, 0.6 and 1.2 µA in R4 to R32) whenever a divided range
   is selected with the offset off. A single narrow 0.3/8 PMOS copy of ibias ran 18 % high, so the
   reference is three 1/9 devices in series (−0.7 %). The sink leaks at most 11 fA into `elec` when
   off (ss_hot_low_wcs).

Integrator and readout (tia_integrator, tia_readout)
----------------------------------------------------

Transimpedance low at ss_cold
   With the first input block the whole-system bench read 0.0937 mV/pA at tt and 0.0791 at ss_cold,
   under the locked 0.08. The step from 0 to 3 nA was smaller than the step from 3 to 6 nA, by 6.5 %
   at tt and 19 % at ss_cold. Three scratch runs of the system bench looked for the cause:

   1. Bypass vreset lowered from 1.85 V to 1.72 V: tt 0.0937, ss_cold 0.0790, so the column
      source's headroom was not the cause.
   2. Follower source clamp removed: tt 0.0955 and a compression of 2.5 %. While deselected the
      clamp holds the follower's source and well at vss, so its gate sits in accumulation and adds a
      capacitance that changes with the node voltage.
   3. Clamp replaced by a keep-alive current from four 0.3/10 PMOS in series on `select`: the
      transient stopped with 'timestep too small' at the electrode at the first deselect, at tt and
      at ss_cold, so it was not taken.

   The second pass of the input block (see Bypass noise), with more booster gain in bypass, brought
   the row to 0.0939 at tt, 0.0857 at ss_cold and 0.1036 at ff_hot. The lower step is still 4 %
   smaller than the upper one at tt (0.0900 against 0.0939), which the clamp explains in part.

PMOS select switch
   A PMOS-only select switch, whose well sits at vdd, reached about 15 kΩ through body effect at a
   1.5 V column and gave a gain of 0.48 at a 0.65 V node. It is a transmission gate.

Transmission gate sizing
   With the PMOS twice the NMOS width the conductance rose in a hump near 1.5 V and the readout gain
   changed by 1.06 % over the window. PMOS 30 µm and NMOS 6 µm give 0.13 %.

Follower tail
   A 5/0.4 follower left a 20 ns tail, so the 1 V step took 244 ns at tt and 248 ns at ff_hot.
   The follower is 12/0.4 (224 and 228 ns), which also brings |Vgs| to 0.81 V at ss_cold.

Floating follower source
   While deselected the follower's source floated, so the charge that its gate returned to the node
   at the next read depended on the previous sample. A clamp to vss on select_b fixes the state. The
   cost is a constant read pedestal of about +50 mV in the divided ranges and +132 mV in bypass at tt.

Off-switch leakage at 70 °C (open)
   Gate-induced leakage in the off PMOS halves of the reset and dump switches puts 1.2 pA on the node
   at ff_hot with the node at 0.85 V. They are at the kit's minimum hv width already.

Simulation of the whole channel
-------------------------------

False operating point at picoamperes
   With ngspice's default gmin of 1e-12 S every junction carries picoamperes, and the noise bench
   converged to a point with −3.5 nA through the reset switch where 9.67 nA was right. Nodes between
   open switches in bypass also had no DC path. Every bench now runs with gmin 1e-15 S and a
   1e15 Ω shunt on each node (1 fA at 1 V), and the operating point converges in dynamic gmin stepping.

Lost control edges in co-simulation
   The sequencer first ran in Icarus through d_cosim. The co-simulation cannot step back when the
   analog solver rejects a time point, so every rejected step across a clock edge printed a time
   reversal error, and an output edge in such a step would have been lost. The benches now run the
   sequencer as XSPICE gates and flip-flops that Yosys synthesises from the same RTL
   (spice/tia_sequencer_logic.ys and tupintegrator/xspice_logic.py), which step back with the circuit.

Analog clock
   A 24 MHz clock through a kit buffer forced two time steps every 42 ns and took 12 ms a step, so
   a 130 µs system run would have taken 45 minutes. The clock reaches only the sequencer's gates and
   stays digital.

Floating node at the start of a bench
   The overload and electrode_step decks started their reset phase low, so the integration node
   floated in the operating point and ngspice fell back to a transient one that left the electrode
   7 mV high. Both now start with reset asserted, as the sequencer does.

Repeated time points
   ngspice writes a breakpoint twice with the same time, which the settling measure refused as time
   that does not rise. The waveform reader merges such points and keeps the later value.

Power-up from a supply ramp
   Ramping the supplies from zero stopped with 'timestep too small' at the electrode near 1.5 V of
   vdd, and the logic's all-zero state left the channel with no range selected. The sequencer drives
   reset and bypass active low, so a sequencer whose outputs are all low (held in reset or unpowered)
   parks the channel in reset at the highest gain, which is also the state that the operating point
   finds, and the other benches start from that point.

   The start-up bench ramps both supplies from zero in 10 µs. It stopped again at 5.5 µs (vdd
   1.48 V), where the level shifters first pass reset and bypass, with a 50 ns step limit and also
   with 20 ns once the offset block had changed. A 20 µs ramp stopped at its own end, reltol 1e-4
   stopped later in a level shifter's latch, and a 1e12 Ω node shunt passed but puts picoamperes on
   the electrode. ngspice's default chgtol of 1e-14 C is more charge than most nodes of the channel
   hold (10 fF at 1 V), so its truncation-error control ignored their edges and stepped across them.
   With chgtol 1e-18 C and a 20 ns step limit the bench runs through at tt, ss_cold and ff_hot.

Select and integrate on the same clock
   The range-change bench stopped with 'timestep too small' at `elec` about 30 ns after the end of
   every R32 integration when its step limit was 50 ns (also with maxord 2, trtol 20, chgtol 1e-16
   or 1e-18, a larger gmin or a 1e12 Ω shunt). The sequencer ends integrate and starts select on the
   same clock, and with the drivers' delays select closes about 2 ns first: the follower's source
   jumps from vss to the column and kicks the node by 120 mV while the integrator is still
   connected. A 20 ns step limit, as in the linearity bench, follows the event. The kick is the read
   pedestal, which the readout's gain takes up linearly.

References of the range-change bench
   The first range-change run held vreset at 0.65 V through bypass, so M2's drain sat at the
   electrode's potential and pulled it to 0.65 V, and it changed the ioff pin 1.3 µs before the
   sequencer changed the range, so the electrode moved 5 mV while still in R32. The bench now takes
   vreset and the ioff pin current from the range lines that the sequencer drives, as the array's
   reference DACs would.

Level-shifter latch with a tight reltol
   With reltol 1e-4 the latch of a level shifter stopped the transient with 'timestep too small' at
   its first switching. The default reltol of 1e-3 runs the whole system bench, and the figures of
   the two settings agreed to 1e-5 where both ran.

Settings taken late
   The sequencer first took range, offset and tint at the end of a read, so the first sample after
   reset ran at 25 µs in bypass whatever was asked. It takes them at the start of every sample,
   the first included.

Linearity read windows
   The first linearity deck read each level 5 µs late, inside the next level. The read times follow
   the levels of the input now.

Planted loop fault
   The first planted fault shorted the compensation resistor. The loop bench then read 16.5° at
   tt, but at ss_cold its operating point failed, and signoff counts a run that gives no value as
   no catch, so the faults check of the signoff run failed. The planted slip is now the gate
   capacitor drawn 3 µm wide in place of 30 µm; its operating point is the nominal one, and a
   scratch run of the loop bench on the patched copy reads 16.4 to 22.3° at tt, ss_cold and ff_hot.

Crossings
---------

`make crossings` runs the shortest bench of each block at five crossings of the specification's
ranges, from signoff/crossings/tupintegrator.toml, whose limits file repeats the rows of the signoff
configuration for those benches. One run of it, on the netlists of this revision before the
sequencer's wait for offset changes in bypass and before the division bench's fix (both below),
gave these figures on the schematic.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - ss 3.0 V 0 °C, bcs
     - ff 3.0 V 70 °C, bcs
     - ff 3.0 V 70 °C, wcs
     - ss 3.0 V 70 °C, wcs
     - ff 3.6 V 0 °C, bcs
   * - transimpedance, mV/pA (system)
     - 0.1034
     - 0.1034
     - 0.0858
     - 0.0857
     - 0.1037
   * - highest-gain nonlinearity, % (highgain)
     - 0.16
     - 0.60
     - 0.28
     - 0.32
     - 0.14
   * - R32 nonlinearity, % (linearity)
     - 0.027
     - 0.015
     - 0.024
     - 0.029
     - 0.017
   * - electrode deviation, mV (electrode_step)
     - 5.53
     - 6.63
     - 6.89
     - 7.04
     - 5.35
   * - electrode settling, µs (electrode_step)
     - 1.46
     - 1.54
     - 1.67
     - 1.63
     - 1.49
   * - worst phase margin, ° (loop)
     - 58.5
     - 56.6
     - 58.8
     - 57.6
     - 59.8
   * - electrode bias spread, mV (bias)
     - 2.97 (rerun)
     - 3.70
     - 3.23
     - 3.32
     - 2.86
   * - overload recovery, µs (overload)
     - 13.7
     - 22.4
     - 16.8
     - 17.6
     - 12.9
   * - start-up settling, µs (startup)
     - 10.9
     - 12.6
     - 11.7
     - 11.8
     - 11.4
   * - range change, % of window (range_change)
     - 48.8
     - 54.1
     - 63.7
     - stopped
     - 50.0

The first pass exposed three faults of the benches, not of the circuit:

- The division bench ran with the offset off, so the standing sink added 1.2 µA to M2 and the
  output read 68.5 nA against the 31 nA that the bench expects, and it printed no ratio. It now
  runs in add mode with no offset current; rerun at ss, 3.0 V, 0 °C (bcs) and ss, 3.0 V, 70 °C
  (wcs) it gives +0.008 % and +0.009 %.
- The bias bench lost its R32 offset-off operating point at ss, 3.0 V, 0 °C with bcs passives.
  With gear for ngspice's transient fallback it gives a spread of 2.97 mV there. A nodeset near the
  electrode's bias was added to the bias and loop benches after mismatch samples lost operating
  points too, but in the signoff run 2 of 30 bias samples and 3 of 30 loop samples still lost one
  (signoff/pending).
- The range-change bench stopped at ss, 3.0 V, 70 °C with wcs passives with 'timestep too small'
  at `ibias`, where the sequencer changes R32 into bypass. chgtol 1e-18 C carried it past that
  change, but made the bench take over 20 minutes a corner, so the bench keeps the default and
  this crossing stays open in signoff/pending.
