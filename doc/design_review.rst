.. ------------------------------------------------------------------
.. design_review.rst   review findings and how each is covered
.. ------------------------------------------------------------------

Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a
second reading of the plan against the specification followed. Each failing
case they showed is listed below with its severity, the fix taken, and the
test or run that covers it. Rows whose covering run is not built yet say so;
those runs stand in signoff/pending.

1. Findings of the plan review
------------------------------

The table below holds one row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An op-amp biased by a plain PMOS copy of VG raises its output sink as VG
       falls, so the VG node sees a negative conductance and the second pole
       collapses or the output latches.
     - blocker
     - error_amp is biased from its own rhigh branch, so no part of the output
       sink follows VG.
     - loop_phase_margin at every corner (schematic now; extracted bandgap
       pending)
   * - 2
     - A start-up that lets go at half the final current leaves only a few mV
       of restoring force at -20 C, below the offset, so a die can hang near
       10 uA a lane; start-up rows without mismatch would call the hang settled.
     - blocker
     - The start-up releases when a replica npn13G2 leg conducts (copy current
       against a one-unit pull-up). The release bench (loop broken at VG) puts
       it at 0.43 to 0.67 of the regulated current since the replica resistor
       was lengthened to mend a start-up that stayed half on (failure 25).
       The restoring difference there is below 3 sigma of the offset at -20 C
       at slow_cold (0.3 and 1.9 mV) and tt at 1.08 V (4.0 mV); no length of
       the rhigh replica keeps both this edge and the half-on edge clear at
       every corner. No die hung in the recorded start-up runs, because the
       loop current passes above its final value and settles from above.
       startup_not_stuck is 16 uA.
     - startup_release, startup_settling, startup_not_stuck and
       startup_regulated at every corner and both ends of temperature and
       supply; the recorded run startup_seeds; the release bench prints the
       restoring difference as release.restoring_mv
   * - 3
     - With only VG exported, a loop probe at the drawn bandgap's port breaks
       nothing, and signoff replaces a deck's own copy of the cell.
     - major
     - bandgap has an AMP_OUT port, joined to VG in bidtrim.spice; the loop
       bench breaks the loop between them with trim_array as the VG load.
     - loop_phase_margin
   * - 4
     - R2/R3 sized from a textbook Vbe drifts I_B by -2.0% and +2.6% over
       temperature.
     - major
     - R2/R3 = 32/4 units, chosen on a design-time -20 to 100 C sweep at tt
       with the branch currents forced equal (not kept in the project); I_B
       moved by 0.2% over the range there.
     - output_accuracy (schematic); model_agreement and model_tempco
   * - 5
     - At slow_cold and 1.08 V a weak-inversion pair on the full diode voltage
       keeps only 30 to 100 mV of drain-source voltage.
     - major
     - Pair on taps at 26/32 of R1 and R2, pair devices 50 um2.
     - line_regulation and loop_phase_margin at slow_cold; the loop bench
       prints pair_vds_margin_mv
   * - 6
     - One Q1 against eight Q2 with 10% area sigma per instance gives about 3%
       untrimmed sigma.
     - major
     - Q1 is four npn13G2 instances and Q2 thirty-two.
     - untrimmed_spread (stretch) and trim_range over 30 samples
   * - 7
     - The accuracy budget left out IOUT against ITEST and the large step at the
       bcs corner.
     - major
     - LSB of 0.78% (p3 of 96 units), IOUT and ITEST devices of 64 um2 at one
       W/L, verification at n-1, n and n+1 keeping the closest.
     - output_accuracy; the mismatch run of function and trimmed is pending
   * - 8
     - A small trim unit at high gm/I gives 0.2 LSB sigma on the major step.
     - major
     - Unit W = 1 um, L = 10 um, each bit one multi-finger device, no m=.
       gm/I measures 14.5 at -20 C, above the plan's 10, but the major step's
       sigma is 0.08 LSB by calculation and the worst DNL over 30 samples at tt
       is 0.19 LSB.
     - trim_dnl and trim_monotonic over 30 samples at every corner
   * - 9
     - A pair gm of 30 uS needs a 32 pF Miller capacitor.
     - major
     - First-stage gm near 3 uS from a 1 uA tail with rhigh source
       degeneration (a 0.2 uA tail without it slewed too slowly after start-up),
       Miller capacitor 5 pF with an rppd nulling resistor.
     - loop_phase_margin, startup_settling
   * - 10
     - An output compliance of VDD - 0.35 V leaves small output devices at 0.7%
       sigma.
     - minor
     - Compliance VDD - 0.45 V with 64 um2 output devices and cascodes.
     - output_matching; the compliance sweep at slow_cold is pending
   * - 11
     - Stepping 64 codes with alterparam and reset takes about 48 minutes of CI.
     - minor
     - Codes are stepped with alter on the pin sources, one operating point
       each, with node hints that let each converge directly.
     - the wall time of signoff run in CI

2. Cases from the second reading
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both start-up rows pass when the output settles at a wrong current:
       the error is taken against the same run's later value, so a loop stalled
       at 0.8 of the right current, or a start-up that holds VG low at 40 uA,
       reads 0% and above 16 uA.
     - major
     - The start-up bench takes its error against the regulated operating
       point at the same corner, temperature, supply and code, solved with the
       nodes preset to the normal state. A start-up that never lets go is
       shared by both solutions, so the project's own row startup_regulated
       bounds the op-amp input difference 20 us after the ramp.
     - startup_settling, startup_not_stuck and startup_regulated at every
       corner, -20 and 100 C, 1.08 and 1.32 V (ff at -20 C and 1.08 V among
       them). The planted fault startup_stuck ties the start-up pull-down on;
       run at tt, it left the first two rows met (0% and 21.5 uA) and failed
       startup_regulated at 5.6 to 6.2 mV

3. Drawn core, model and the first landing
------------------------------------------

A second review read the plan for the drawn core, the error model and the
datasheet, and a third reviewed the first landing of the schematic macro
against the specification. Their findings are numbered as in the review
record. The figures in the last column come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With only the ports and the diode nodes labelled, the model sees
       V_A(T) and I_B(T) alone, and a shift from the CTAT to the PTAT term is
       absorbed by the fit, so a fault on R3 is not seen.
     - major
     - banba_core exports VQ2, the node between R3 and Q2, and the drawn core
       labels it in the top cell with VA, VB and the taps.
     - LVS of the drawn core; model_agreement, and model_tempco, which the
       planted fault r3_short must fail
   * - 13
     - Once the rows simulate the extracted core, a start-up fault that
       patches only the schematic changes nothing that is simulated.
     - major
     - The planted fault startup_stuck patches the start-up schematic and the
       layout script with the same slip, and the fault's build makes the
       extracted netlist again.
     - startup_stuck in signoff/bidtrim.toml, aimed at startup_regulated
   * - 14
     - A layout at R2/R3 = 7.7 or with 66 active units fails LVS against the
       schematic as built.
     - major
     - The resistor row has the schematic's counts: R1 = R2 = 32 units,
       R3 = 4, 68 active units and a dummy at each end.
     - LVS in signoff/bandgap.toml
   * - 15
     - Rule-script tests one each side of a 19/21 um tie cannot tell "every
       part" from "any part", leave three rules untested, and a wrong layer
       number measures nothing and passes.
     - minor
     - layout/rules.py grows the contacted ties by 20 um and fails on any N+
       part outside; its tests hold a case each side of every limit, a
       garbled file, and layers with shapes but nothing measured.
     - tests/test_rules.py and the rule run on the built core, both in CI
   * - 16
     - No planned 30-seed run steps all 64 codes, so the trim report's
       bit-weight sigma would be typed in.
     - minor
     - The recorded target trim_seeds keeps each bit's weight per seed in
       doc/records/trim_bit_weights.csv.
     - make trim_seeds, recorded in doc/records.rst; the trim report is not
       built yet
   * - 17
     - The op-amp offset at the taps has a sigma of 1.3 to 1.6 mV under
       mismatch, from the rhigh source resistors, and dominates the untrimmed
       spread and the noise.
     - major
     - An undegenerated weak-inversion pair on a 0.2 uA tail gave 0.40 mV
       (schematic, 30 samples at tt) but lost its operating point on 4 of 30
       samples at slow_cold, so it was not kept (failure 10). The offset stays
       as designed.
     - the project row amp_offset (missed, listed in signoff/pending), and
       the stretch rows untrimmed_spread and output_noise
   * - 18
     - The lane outputs overshoot while the supply comes up, to several times
       their final current.
     - major
     - Three changes were simulated and none was kept (failure 11).
     - the project row startup_overshoot (missed, listed in
       signoff/pending); the recorded start-up runs
   * - 19
     - Under mismatch the 2 mV bound of startup_regulated fails normal dies
       from offset alone.
     - minor
     - Judging against the same sample's regulated solution cancels the
       offset but cannot see a start-up that never lets go, because the
       pull-down acts in that solution too (failure 12). The absolute bound is
       kept, and the distance is printed as loop_shift_mv for the records.
       The false alarms stand until the offset is reduced.
     - startup_regulated; the recorded run startup_seeds
   * - 20
     - Each leaf schematic is a grid of devices with net labels and no wires.
     - minor
     - The schematics are redrawn as wired drawings, with the netlists
       unchanged device for device and in the same order.
     - LVS of the drawn core in signoff/bandgap.toml; the netgen comparison
       of old and new netlists in the records, section 6

4. Second revision of the core
------------------------------

A review of the drawn core, the model and the datasheet measured the macro
on the extracted core and asked for a second revision of the error amplifier,
the start-up and the power-up. A further reading of the revised plan, with
the kit's model and mismatch files, sharpened the fixes. Rows 17 and 18 of
section 3 are answered here. The table below holds one row for each finding
and what this revision did about it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The pair's rhigh source resistors set a 1.96 mV offset sigma at the
       taps, a 2.69% untrimmed spread and 0.14% of output noise, most of it
       from the load fingers.
     - major
     - An undegenerated weak-inversion pair of 200 um2 devices over long
       undegenerated loads of 180 um2 in moderate inversion, whose gm is
       about 0.4 of the pair's (failure 27), on a 0.2 uA tail.
     - amp_offset, untrimmed_spread, output_noise with each block's share
       (noise bench)
   * - 22
     - The restoring difference at the release was below 3 sigma of the
       offset at slow_cold and at tt at 1.08 V, and no die hung only because
       the current overshot.
     - major
     - The start-up's replica leg is rppd like R1 (sixteen units of 0.5 um
       by 70 um at a quarter of the core's current), so the release tracks
       the core: 0.71 to 0.73 of the regulated current at -20 C at every
       corner, with 20 mV or more of restoring difference.
     - startup_release, startup_release_cold, startup_restoring; the
       recorded target release_seeds
   * - 23
     - The outputs overshoot 5.5 times on the 10 us ramp at -20 C.
     - major
     - A triode detector (MT, VA against VG) holds the distribution
       mirror's input off and joins D1 to OUT while p1 is in triode, the
       start-up joins them while it pulls, and the mirror lets go about 2 us
       after the hold falls (failure 29).
     - startup_overshoot; the 1 us, 1 ms and brown-out runs of the recorded
       target startup_seeds
   * - 24
     - Twenty-one node hints and the transient fallback were needed to find
       the operating point.
     - major
     - Eighteen hints, fitted to the regulated state of the extracted core
       (failure 31); the loop-broken VG sweep shows one state. The release
       bench ends its sweep 40 mV past the regulated point and no longer
       falls back; the VG sweep still does, past the triode detector's fold
       and in the core's deep overload (failures 32 and 37). The start-up
       bench's reference sweep no longer falls back (failures 34 and 37).
     - single_state (vg_sweep bench); fallback_points of the release and
       vg_sweep benches; the open item in signoff/pending
   * - 25
     - On a fresh clone only make test built the extracted core.
     - minor
     - Every target that simulates the core builds the netlists, the layout,
       the extracted core and the venv first.
     - the README's commands on a fresh clone
   * - 26
     - With the op-amp mended, the distribution mirror bounds the output
       noise.
     - minor
     - None in this revision. The noise bench prints each block's integrated
       share against the budget of 12, 12.5 and 6 nA.
     - output_noise and its printed shares
   * - 27
     - An undegenerated weak-inversion pair ties its slew rate to the
       crossover, about 14 mV/us at 40 kHz and -20 C.
     - blocker
     - The crossover is 80 to 150 kHz, and the stage does not need to slew
       after the start-up lets go: D1 is joined to OUT while the start-up
       pulls and while p1 is in triode, so VG starts from the output stage's
       own regulated level. A tail boost was tried and not kept (failure 29).
     - startup_settling at every corner and both temperature ends
   * - 28
     - A release window of 0.4 to 0.8 and an rhigh replica can pass a die
       with too small a restoring difference.
     - blocker
     - The rppd replica of finding 22, a release window of 0.62 to 0.80 at
       -20 C and a floor of 3.5 mV on the restoring difference.
     - startup_release_cold, startup_restoring; release_seeds
   * - 29
     - A strong-inversion load takes the pair's drain headroom at 1.08 V and
       -20 C.
     - major
     - The loads run in moderate inversion at 0.1 uA; the pair keeps about
       0.2 V of drain-source voltage beyond 4 UT.
     - pair_vds_margin_mv of the outputs and loop benches
   * - 30
     - A pair of 50 um2 devices alone gives 0.78 mV of offset.
     - major
     - 200 um2 a device, 0.39 mV for the pair.
     - amp_offset
   * - 31
     - An output hold released by the start-up, a VG clamp or a bare supply
       detector each leave a stuck or false state.
     - major
     - The hold is taken from the core itself (VA against VG through MT,
       with hysteresis on its sink). It lets go near 0.85 V at slow_cold and
       never asserts at 1.08 V in regulation. On a slow fall of the supply
       through about 0.8 V it toggles (failure 30).
     - startup_overshoot; the recorded target hold_seeds; the start-up
       bench prints HOLD
   * - 32
     - The noise budget mixed a density with a share.
     - minor
     - The budget is in integrated current, and the noise bench prints each
       block's share in nA.
     - output_noise and its printed shares
