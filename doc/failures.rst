.. ------------------------------------------------------------------
.. failures.rst   design failures met while building bidtrim
.. ------------------------------------------------------------------

Design failures
===============

Each failure below was seen in simulation while the first cut was built. The
cause and the fix are given for each, and the run that showed it.

1. Start-up release moved with temperature
------------------------------------------

With an rppd replica resistor the start-up released at 0.95 of the final
current at -20 C and at 0.60 at 100 C (a design-time DC sweep of VG with the
core and the start-up at tt; the deck is not kept in the project). The share of the core current that flows in the diodes rises
with temperature, so a release at a fixed share of the copy current moves with
it. The replica resistor was changed to rhigh, whose negative temperature
coefficient cancels most of that drift: the release then lies between 0.62 and
0.78 of the final current at the three sign-off corners, and between 0.57 and
0.87 at the crossings ss at 100 C and ff at -20 C.

2. Start-up hold too weak for a 10 us ramp
------------------------------------------

The always-on pull-up of the start-up's hold node S carries a few nA, so that
it does not move the release point. On a 10 us supply ramp it charged S too
slowly, the pull-down stayed off until after the ramp, and the core started
some 10 us late (power-up transient, tt, -20 C, 1.08 V). A 150 fF MIM capacitor
from VDD to S now lifts S with the supply.

3. Operating point lost on stacked hold devices
-----------------------------------------------

With the hold made of four stacked long PMOS, the operating point of the whole
macro failed with NaN node voltages at most corners. The floating inner nodes
of the stack were the cause. One PMOS of W = 0.15 um and L = 400 um replaced
the stack.

4. npn self-heating in the operating point
------------------------------------------

The npn13G2 model's thermal node returned NaN from its temperature limiter
during gmin stepping, and the operating point of the macro failed at tt. At a
few uA the self-heating is under 10 mK, so every npn13G2 is instanced with
selft=0.

5. Operating points falling back to source stepping
---------------------------------------------------

Each operating point of the whole macro took about 3 s, because direct Newton
and gmin stepping failed and source stepping followed; a trim run of 64 codes
took about a minute. Node hints for the loop, the start-up and the mirror
inner nodes (benches/lanes.spice) let direct Newton converge, and a trim run
now takes about 5 s.

6. Distribution input mirror off ratio
--------------------------------------

A plain NMOS diode and mirror (L = 4 um) gave an output ratio of 2.23, 2.10
and 2.33 instead of 2 at tt, slow_cold and fast_hot, and moved about 10% per
0.35 V on the mirror drain, which follows VDD (block bench of dist_mirror).
Even L = 16 um moved about 1% per 0.1 V. A low-voltage NMOS cascode was added,
biased from IREF through a 20-square rppd (R_SHIFT) that drops the mirror gates
about 50 mV. The drop is kept small because the NMOS threshold falls to about
0.1 V at ff and 100 C, where a larger one puts the reference-side cascode into
triode.

7. Distribution cascode bias in triode
--------------------------------------

A single PMOS diode for the 2.5 uA cascode bias put the diode-side cascode into
triode at fast_hot. The bias branch is now a starved copy of the output device
with one cascode finger below it, still mirrored from IREF.

8. Trim switch drop with back bias
----------------------------------

With the switch bodies on VDD, the back bias raised the drop of a trim switch
at slow_cold (IREF at 0.4 V) from 21 mV to 93 mV, close to the unit's
saturation voltage. Each switch body is now tied to its source.

9. Op-amp output fighting the start-up and slow recovery
--------------------------------------------------------

In the first op-amp the tail was 0.2 uA, so D1 slewed through the 5 pF Miller
capacitor at about 0.04 V/us. During the supply ramp D1 followed OUT through
that capacitor and lagged VDD by about 0.5 V, so the output PMOS sourced some
85 uA into VG against the start-up's pull-down, and after the release the loop
needed 10 us or more to move D1 back. Power-up transients of the macro settled
only at 24 to over 60 us, missing the 1% limit at 31 us in 10 of 12 runs
(three corners, -20 and 100 C, 1.08 and 1.32 V). The tail was raised to 1 uA
with rhigh source degeneration keeping the first-stage gm near 3 uS, and a
zero-state detector on the inputs lifts D1 to VDD while both inputs are below
about 0.3 V. The same 12 runs now come within 1% between 11.6 and 19.5 us.

The fix leaves an overshoot at -20 C: the core starts while VDD is still near
0.65 to 0.75 V, and the lane current peaks at 31 to 74 uA for a few us before
it settles. No limit covers it; it is noted for the next revision of the
start-up, which may hold off until the supply is higher.

10. Low-offset input stage lost the operating point at slow_cold
-----------------------------------------------------------------

The rhigh source resistors of the pair set the op-amp offset: 2.0 mV sigma at
the taps over 30 mismatch samples at tt (outputs bench). An input stage
without them was tried: the pair undegenerated in weak inversion at a 0.2 uA
tail (one bias unit), M1 and M2 of W = 50 um and L = 5 um, M3 and M4 of
W = 24 um and L = 20 um. It gave 0.40 mV sigma and an untrimmed spread of
1.29% (outputs bench, 30 samples, tt), 69 to 70 degrees of phase margin at
95, 70 and 130 kHz (loop bench, three corners), and 0.101 to 0.103% noise.
At slow_cold, 4 of 30 operating points of the outputs bench failed direct
Newton, gmin stepping and source stepping, and the transient operating point
that follows ended near 58 uA with 156 mV across the taps. The trimmed bench
read 59% at slow_cold, -20 C and 1.20 V. With the zero-state lift (M8)
removed the same samples converged by gmin stepping, so the strong lift
against a 0.2 uA first stage is the likely cause, but the macro then did not
start. The stage was not kept. The cause of the failed operating points is
not settled.

11. Power-up overshoot at -20 C
-------------------------------

The lane current peaks at 2.3 to 3.2 times its regulated value on the 10 us
ramp at -20 C (startup bench, three corners) and is within 1% of it at
100 C. The core starts near 0.65 V of supply, while p1 and p2 are still in
triode. The loop then pulls VG low to regulate them, and p3, whose drain sits
at about 0.41 V, carries several times the branch current. After that the
first stage must slew D1 down through CC on a tail from an rhigh bias that
falls with the supply, and the start-up can hold MK on while its copy MC is
in triode. Three changes were simulated with the low-offset
input stage of entry 10 (design-time transients, decks not kept):

* the input stage alone: up to 5.0 times (fast_hot, -20 C, 1.08 V)
* the start-up without MU, so that S releases on a few nA in QS: up to 4.1
  times
* the lift switching D1 to OUT instead of to VDD, so that CC keeps its final
  voltage: at most 1.035 times, but the start-up missed 1% at slow_cold and
  1.08 V (14.5% at -20 C, 1.15% at 100 C), and operating points failed
  because that lift holds a second solution near a tenth of the current

None was kept. The overshoot stands, and the row startup_overshoot is
missed.

12. Start-up check against the regulated operating point
--------------------------------------------------------

Judging the start-up by the distance of the final op-amp input difference
from the same sample's regulated operating point cancels the offset, but it
does not catch a start-up that never lets go. With MK's gate on VDD the
regulated operating point holds the same pull-down, and both differences
read 5.6 to 6.2 mV (startup bench, tt, patched copy), so their distance was
below 0.1 uV. The row startup_regulated keeps the absolute difference, which
catches that fault. The distance is printed as loop_shift_mv for the mismatch
records.

13. Vias missing from the written GDS
-------------------------------------

The first extraction of the drawn core found every PMOS unit of p1 and p2
unconnected. Magic writes a via only where its contact area leaves the cut a
border: 0.2 um squares for Via1 to Via4 and 0.62 um for TopVia1. The layout
script had painted 0.19 um and 0.42 um areas, so no cut was written. The
procedures that draw vias now paint those sizes.

14. Narrow devices of the kit's Magic generator
-----------------------------------------------

The generator's sg13_lv_pmos at W = 0.15 um fails M1.b between a source or
drain strip and the gate contact bar, and its strips fail the minimum metal
areas (M1.d, M2.d); at W = 0.3 um only the areas fail. The weak pull-ups M9
and M13 became 0.3/40 (the same W/L as 0.15/20), and the drawing carries the
strips of devices under 1 um outward with extra metal before the via.

15. Start-up pull-up longer than the core
-----------------------------------------

MW, 0.15/400, does not fit the 222 um wide core. Start-up benches
(schematic, three corners, -20 and 100 C, 1.08 and 1.32 V) were run on four
replacements:

* two 0.15/200 halves, bodies on VDD: 8.4% error at slow_cold, -20 C, 1.08 V
* one 0.15/200: 1.15% at the same point
* four 0.3/200 quarters, each in its own well: operating points failed at
  slow_cold and 1.32 V
* two 0.3/200 halves, the second in its own well with the body on its source:
  0.0005% worst, kept

The kept pull-up carries about twice the current of the original, which
raises the power-up peak (failure 11).

16. Regulated solution lost after the Miller capacitor was split
----------------------------------------------------------------

The kit's MIM is at most 30 um on a side, so CC became four plates of
28.75 um. With that netlist the start-up bench's operating point at tt,
-20 C and 1.08 V failed direct Newton, gmin and source stepping and fell back
to a transient operating point in the zero state, which read as a 1e7%
error. The regulated solution is now found by a temperature sweep from 27 C
to each end of the range, which carries the converged 27 C point along.

17. Self-heating and dummy diodes in the extracted core
-------------------------------------------------------

Magic's extraction writes npn13G2 without selft, so the model's thermal node
came back and returned NaN from its temperature limiter (as in failure 4),
and every operating point of the extracted core failed. The 28 dummy
npn13G2, every terminal on VSS, then stalled the transient operating point
on their inner collector nodes. The make step that takes the extracted
netlist sets selft=0 on every npn13G2 and leaves the all-VSS dummies out, as
LVS does.

18. VB shorted to VDD in the first complete drawing
---------------------------------------------------

LVS of the first complete core found VB merged into VDD. Labelled debug
extractions placed the short at the right-hand trunk of VB: the source via
of the last load PMOS of the error amplifier landed on it. The trunk was
moved 0.9 um outward.

19. Operating points of the extracted core under mismatch
---------------------------------------------------------

With the extracted core, 2 of 30 mismatch samples of the outputs bench at tt
failed every operating-point method. The operating-point hints of the lane
bench were extended to the error amplifier's inner nodes and VQ2, named as in
the extracted netlist, and all 30 samples converge.

20. Wrong operating points in the trimmed bench under mismatch
--------------------------------------------------------------

In the recorded run function_seeds on the extracted core, seed 30 read 61% at
tt and 71% at fast_hot in the trimmed bench, while the same seed's power-up
transient settled within 3.6%. One point of the nine (27 C or -20 C at
1.32 V) read 6 to 8 uA where its neighbours read 20 uA: its operating point
failed direct Newton, gmin and source stepping, and ngspice's transient
operating point that followed ended on a wrong state without an error. The
bench read each point from a fresh operating point.

In the recorded run crossings, the trim bench failed in the same way for
seed 30 at ss_bcs_cold (61 of 64 codes) and ff_wcs_hot_low (7 codes). There
the transient operating points ended near the right state but short of it, so
the readings scatter by up to 0.3 uA and trim_monotonic and trim_dnl miss for
that sample alone.

The benches now reach their points by sweeps and fail on a fallback (entry
24), and the cause in the circuit, a start-up that let go too close to the
regulated current, is mended (entry 25).

21. Error model blind to a short R3
-----------------------------------

The first model counted R1 and R3 as the schematic's 32 and 4 rppd units.
With R3 one unit short, Q1 and Q2 still carry equal currents, so V(VA) -
V(VQ2) and V(VB) - V(VQ2) hardly move, and the model kept the design's PTAT
term. Its temperature coefficient stayed at 26 to 43 ppm/C while its agreement
with the transistors fell to 2.2 to 2.6%, so the fault showed in the wrong
row. The model bench now measures R1 and R3 on the drawn
core itself, with p1 and p2 off and sources on the labelled nets VA, VB and
VQ2, and counts them in units of the swept rppd unit. The fault then reads
three R3 units and a coefficient above 400 ppm/C at every corner.

22. Constant area ratio in the PTAT term
----------------------------------------

With N held constant, the model's PTAT term missed the core's own
(V(VB) - V(VQ2))/R3 by 0.96%. Q2 runs at an eighth of Q1's current density,
where more of the npn13G2's current is non-ideal base current, so the
effective N rises from 8.30 at -10 C to 8.59 at 90 C at tt. ln N is now a
straight line in temperature fitted from the five fit temperatures, and the
terms agree within 0.18 to 0.25%.

23. Fresh operating points at distant temperatures in the model bench
---------------------------------------------------------------------

An operating point at a temperature far from the corner's own restarted from
the lane bench's node hints, which hold only near that temperature, and fell
back to a transient operating point (31 s at -20 C on tt). The model bench
reaches its fit and judged temperatures by ``dc temp`` sweeps in 1 K steps
from the corner's temperature and checks the temperature that each point
echoes.

24. Operating points of the command benches away from the corner
----------------------------------------------------------------

The hints of the lane deck hold at the corner's own temperature and supply. A
fresh operating point elsewhere can miss direct Newton: in the trimmed bench
at tt without mismatch, 27 C and 1.08 V needed source stepping and the three
points at -20 C fell back to a transient, and the production readings at
27 C and 1.20 V fell back to a transient in 11 of 30 mismatch samples at
fast_hot. Those readings gave a trim code all the same, without an error.

The command benches now reach such a point from the corner's own, first by a
supply sweep in 10 mV steps with the trim pins tied to VDD, then by a
temperature sweep in 1 K steps, and the swept levels of the hinted nodes
replace the hints there. The tester's point at 27 C and 1.20 V is found once
this way before the readings, and the trimmed bench sweeps each supply from
the corner's temperature. Every command bench fails when an operating point
falls back to a transient, the sweeps and readings also fail on gmin or
source stepping, and the post scripts of the trim deck fail a log that shows a
transient operating point. Without mismatch the trimmed outputs at tt moved by
at most 8 nA, at the -20 C points that had come from a transient, and a
trimmed run takes about 30 s at each sign-off corner, where it took 43 to
160 s. The trim deck itself still starts each code from the hints: at
ff_wcs_hot_low, which runs 1.08 V at 100 C against hints set for -20 C at that
supply, samples 22 and 30 fell back at 15 and 13 codes in the recorded run
crossings at 2dda270 and gave no trim figure.

25. Start-up release too close to the regulated current
-------------------------------------------------------

Seed 30 (op-amp offset -5 mV, its loop current some 5% low) has two operating
points at cold. At ss_bcs_cold and code 32, a ``dc temp`` sweep from 27 C down
to -20 C raises the start-up's hold node S from 0.13 V to 0.52 V, MK conducts,
and ITEST rises by 1.4%; the sweep up from -20 C starts at S = 0.10 V and
stays there. The other 29 samples hold S at 0.02 to 0.05 V on both sweeps
(probe decks at ss_bcs_cold, not kept). Direct Newton, gmin and source
stepping from the lane deck's hints all missed this sample at -20 C, which is
the fallback of entry 20.

The cause is the replica leg. MK lets go when QS sinks more than MU sources,
that is when the copy's current less the current of the replica resistor RR
exceeds a sixth of the copy. With RR at 7 x 100 um the start-up let go at
0.59 to 0.91 of the regulated current over the three sign-off corners (new
release bench, loop broken at VG), 0.91 at fast_hot, -20 C and 1.32 V, so a
die a few percent low in current kept MK half on. Before the cause was found,
three ways of carrying the solution from code to code in the trim deck were
tried (a swept source driving the pins through B sources, the level of S
solved by a temperature sweep and passed to the hints, and every hinted level
solved at code 32 passed to all codes); each still fell back or needed gmin
stepping at ss_bcs_cold or ff_wcs_hot_low, and none was kept.

RR is now 7 x 140 um (14 drawn units of 70 um in the same columns). The
start-up lets go at 0.43 to 0.67 of the regulated current over the sign-off
and crossing corners, with a sigma of 0.033 over 30 mismatch samples at
fast_hot, -20 C and 1.32 V (largest 0.76, seed 30). Seed 30 then holds S at
0.026 V at ss_bcs_cold on both sweeps, and all 30 samples of the trim bench at
ss_bcs_cold converge directly at every code. The power-up overshoot at
slow_cold moved from 5.52 to 5.49 times, so the release does not set it
(entry 11). The project's row startup_release bounds the release at 0.8.

The earlier release had its reason: the design review asked that the
op-amp see a restoring difference above 3 sigma of its offset (6 mV) where
the start-up lets go. Below about 0.55 of the regulated current at -20 C the
diodes of the core hardly conduct and the taps stay equal, so a release there
leaves the loop little to climb on. The release bench prints that difference:
at -20 C it is 0.3 and 1.9 mV at slow_cold and 4.0 and 11.2 mV at tt (1.08 and
1.32 V), and 20 mV or more elsewhere. With rhigh in the replica and rppd in the
core the release moves by a factor of 1.38 between slow_cold and fast_hot at
-20 C, while the window between that edge and the point where MK stays half on
spans about 1.64 (0.56 to 0.92 of the regulated current at 6 mV), so no length
of RR keeps both ends three sigma of mismatch away. The longer RR was kept
because no die hung: on power-up the loop current passes far above its
regulated value (startup_overshoot) and settles from above. Every sample of
the recorded run startup_seeds settled, seed 30 (-4.2 mV at slow_cold, the
sign that opposes the restoring difference) among them, and 1 ms ramps of
seeds 30, 22 and 5 at slow_cold, -20 C and 1.08 V ended on their regulated
solutions within 0.01% (probe runs from the record's folders, not kept). A
replica that tracks R1 across corners, in rppd, would need some 1.9 mm of
0.5 um strip at the copy's current and is not drawn.

26. Swept reference of the start-up records at 100 C
----------------------------------------------------

In the recorded run startup_seeds at commit c919224, seeds 2, 4 and 18 missed
1% at 100 C and 1.32 V (slow_cold once, fast_hot twice), with the settled
current above the reference. Run again alone, a direct operating point at
100 C and a transient to 61 us agree with the settled current within 0.02%,
and the reference that the bench takes from its temperature sweep from 27 C
is 1.2 to 1.3% low; with the earlier replica resistor seed 18's sweep and
transient agree. In each of the three the operating point at the start of a
sweep fell back to a transient one (as it did in 11 other runs of the 360 of
the 10 us ramp, which did not miss), and for seed 18 the nodes of the two
solutions differ by about 1 mV on VG and VQ2 alone. Why the sweep ends there
is not settled. Tighter tolerances (abstol 1e-14, vntol 1e-8) mended seed 2
but not seed 4, and were not kept. Both start-up benches now start each
reference sweep where the hints of the lane deck hold for the run's supply
(-20 C at 1.08 V, 100 C at 1.32 V), so a run at its hints' own temperature
reads the reference at the sweep's first point; the three samples then read
18.78, 20.99 and 21.63 uA, as the direct operating points did. The recorded
run startup_seeds at cf2a6d5 had no miss in 720 samples.

27. Systematic offset of an undegenerated pair over degenerated loads
---------------------------------------------------------------------

The second revision of the op-amp first took the plan's way: an
undegenerated weak-inversion pair of 200 um2 devices over PMOS loads with
about 90 mV of rhigh degeneration. The offset sigma met its target, but the
op-amp's input difference in regulation moved from 0.35 to 3.4 mV between
-20 and 100 C at one corner (design-time operating points of the schematic
at 27 points, decks not kept). The loads' drop and the second stage's Vsg
follow different temperature slopes, and the pair's own gain of about 45
cannot hide the mismatch at D1. A drift of that size moves the output by
several percent over temperature. The loads are now undegenerated and long
(4.5 um by 40 um, 180 um2, in moderate inversion), so that their gm is about
0.4 of the pair's and their share of the offset stays near 0.1 mV. The tail
and the output sink share one bias, and M6 is sized so that D1 meets D2 at
balance. The input difference then stays within 0.14 to 0.6 mV at every
corner, temperature and supply.

28. Tail bias from the core's PTAT current
------------------------------------------

A tail taken from two npn13G2 on VQ2 makes the crossover nearly independent
of supply and corner (84 to 141 kHz over seven corners, design-time loop
runs of the schematic). The output sink cannot share that bias, because a
sink that follows VQ2 follows VG as well and cancels most of the output
stage's gm. With the sink on the rhigh bias and the tail on the npn, the
balance of D1 drifted by up to 1.2 mV. The tail stays on the rhigh bias. The
crossover then spans 83 to 151 kHz, which the Miller capacitor of three 26.8
um plates sets inside 80 to 150 kHz within a few percent.

29. Power-up overshoot, attempts and the kept design
----------------------------------------------------

With the new op-amp and the old start-up the lane current peaked at 4 to 9
times its regulated value on the 10 us ramp (design-time transients of the
schematic, three corners, both temperature ends and supplies). The core
starts while p1 and p2 are in triode, the loop pulls VG far down, and the
copy p3 then carries several times the core's current until the first stage
slews back at about 0.06 V/us. The following were simulated:

* an output hold on a triode detector alone (MT, VA against VG), with the
  loop left free: 4 to 6.7 times, because VG still had to recover after the
  hold let go
* the same hold, with D1 joined to OUT while it holds or while the start-up
  pulls, so that VG sits at the output stage's own regulated level: 1.26 to
  1.48 times, kept
* a tail boosted five times while the hold is asserted: the boosted loop
  fought the start-up, which relaxed in cycles, and switching the boost off
  gave up to 2.4 times
* a hold that also watches the second stage's current (a replica of M6): in
  a Miller stage that slews, M6 carries only what the slew needs, so it
  never tripped
* a hold that also watches the pair's balance (a copy of M3 against 0.4 of
  the tail): at tens of nA the comparator node followed VDD through its own
  capacitance on the ramp and did not trip
* a triode detector that compares VA with a replica of p1's saturation
  voltage instead of VG: no chatter on a slow brown-out, but 1.8 to 3.8 times
  on the 10 us ramp, because VG lagging the ramp no longer held the outputs

In the extracted core the kept design still reached 1.53 times at fast_hot,
100 C and 1.32 V: the output stage's level that holds VG during the hold is
52 mV of Vsg above p1's regulated one there, so the loop moves VG after the
hold lets go. The hold of the distribution mirror now lets go about 2 us
after the core's HOLD falls, while it still asserts at once, so that the loop
settles before the outputs come on.

30. Hold chatter on a slow fall of the supply
---------------------------------------------

With D1 joined to OUT while HOLD is asserted, a supply falling slowly through
about 0.8 V at slow_cold makes HOLD toggle: the join raises VG to the output
stage's level, MT lets go, the loop pulls VG down again into triode, and MT
asserts (design-time 1.5 ms ramps of the schematic). The hysteresis of MT's
sink (one unit against four) does not cover the step of VA - VG that the
join makes. This happens below the operating range of 1.08 V and ends when
the supply comes back; it stays open. The headroom hold of failure 40 held
T high from about 0.92 V down in a design-time run, but was not kept. The
record hold_seeds now runs a slow fall and return.

31. Operating points of the redesigned macro
--------------------------------------------

Without node hints, 45 of 63 operating points of the lane bench (seven
corners, three temperatures and supplies, schematic) fell back to a
transient one, most after source stepping met a singular matrix at the
inner nodes of the npn13G2. On the extracted core the hints of the previous
revision failed at slow_cold under mismatch, and a transient operating point
there ended 0.8% high with 1 mV across the taps, on a state that the loop had
not settled. Three changes were needed. The levels are now fitted to the
regulated state of the extracted core at slow_cold, tt and fast_hot, the
corners whose supply each hint stands for. The output hold's delay chain in
the distribution mirror gets its two logic levels, because Newton otherwise
starts it on the held branch. The op-amp's D1, D2, tail and bias nodes are
hinted again. The lane bench now carries 18 hints, where it carried 21. A hint
of HOLD itself made the trim deck's operating points fail at tt under
mismatch and is not used. The production readings at 27 C and 1.20 V missed
direct Newton at slow_cold unless the triode detector's node T was hinted
low, and at fast_hot when it was; as a hint of the lane bench it made the
trim deck fall back in other samples. Each reading therefore tries the start
with T hinted and then the one without, and takes the first that converges
directly; a reading that steps or falls back in both fails the bench. The production readings now reach each code from code 32 with alter on
the pin sources, as the trim deck does, because a fresh operating point at
code 16 started from levels solved at code 32 fell back at slow_cold. The start-up benches now reset before the second reference
sweep, because a sweep that starts from the far end of the first one fell
back to a transient operating point at tt, 100 C and 1.32 V.

32. Fallback at the start-up's release in the VG sweeps
-------------------------------------------------------

The release and vg_sweep benches sweep VG with the loop broken. At the
point where the start-up lets go, the hold node S falls by about 0.8 V
within one 1 mV step, and the point after it needs the transient fallback
in some runs of the extracted core (tt: one of four release runs and one of
four vg_sweep runs). Finer steps (0.5, 0.2 and 0.1 mV), larger iteration
limits, a larger gmin and a shunt conductance on every node did not remove
it. The likely cause is QS, which saturates when S is low, so that S has
some hysteresis. Both benches print the count of such points as
fallback_points, and the item stays open in signoff/pending. A cascode on
QS's collector would keep QS out of saturation; it is not drawn yet.

Later runs showed more of the cause. At the release, not only S falls: the
switch that joins D1 to the op-amp output opens, and the output, which the
benches leave on a 1 Gohm load, swings from D1's level to the rail while D1
swings the other way. Held at VG by a 0 V source, as the closed loop holds
it, the release bench's three runs that fell back in the CI run of commit
75713e6 (tt, -20 C, 1.32 V; fast_hot, -20 C, 1.08 V; slow_cold, 100 C,
1.32 V) converged directly with the same release and restoring difference,
in a fifth of the time. Over 30 mismatch seeds (record release_seeds, commit
b60a6bd) it did worse: 15 of 120 runs fell back, 9 of them at slow_cold,
-20 C and 1.32 V, and 5 of those read a release near zero, because the
fallback came near the top of the sweep, where every current of the core is
near zero, and left S unsettled below VDD/2. Two of those seeds, run again
with the output on its 1 Gohm load, converged directly and read 0.72. The
release bench keeps the 1 Gohm load. The vg_sweep bench was tried the same
way, with the output held and the current into VG as the figure (the net of
the output current and MK's, whose sign changes are the closed loop's
operating points): at slow_cold, -20 C and 1.32 V one point fell back, at
VG = 1.204 V, and left S at 0.64 V instead of about 1.30 V, from where the
next points climbed back over some 10 mV. Both benches keep their first
form, and the fallback stays open.

33. The loop's offset in the model's PTAT term
-----------------------------------------------

On the revised core the model bench stopped at tt with the model's I_PTAT
0.98% away from the core's own (V(VB) - V(VQ2))/R3 at 90 C. The model took
the PTAT voltage as V(VA) - V(VQ2), which assumes that the loop holds VA and
VB together. The new op-amp leaves up to 0.6 mV at its inputs at 100 C
(startup_regulated), so VA and VB differ by up to about 0.8 mV, which is 1%
of the PTAT voltage. The model now subtracts the loop's offset V(VA) - V(VB),
fitted as a straight line in temperature from the same five fit temperatures,
and stops when the difference exceeds 5 mV, where the core does not regulate
and no offset explains it. A core whose PTAT term is doubled is caught there.

34. A dead supply in the start-up bench's fallback
--------------------------------------------------

With the planted start-up fault (the pull-down MK held on), the faults
check of CI did not finish within signoff's hour. The start-up bench's
supply was one source with a DC value and a ramp from zero. Every regulated
point of the stuck core needed ngspice's transient fallback, and that
fallback takes each source at its time-zero value: it returned the solution
of a supply at 0 V (VG at -59 mV, every current near zero), from which the
next point of the temperature sweep failed again, about 30 s a point over up
to 122 points. With the source held at its DC value, the stuck core's first
point falls back once to a true solution at 1.08 V (VG at 0.32 V, 336 uA
from the supply, HOLD high) and the next points converge directly, up to
about 60 C. Between 60 and 70 C the stuck core changes state (HOLD falls, VG
rises to 0.9 V), and the fallback at that point had not finished after 20
minutes. The start-up benches, in CI and in the records, now give the source
its ramp by alter only before the transient, and solve only the end of the
temperature range that the run is at. The row startup_regulated, which needs
no operating point, is taken from a new bench, powerup, that runs the same
ramp and solves none: the stuck core gives 188 to 275 mV there at tt in 11
to 27 s a run (-20, 65 and 100 C, 1.08 V).

The first startup_seeds record on this bench (commit 75713e6) showed the
fallback's other fault: at slow_cold, 100 C and 1.32 V, 13 of 30 samples
took the fallback at the first point of the sweep, which was the kept point
there (the hints stand for 100 C at 1.32 V), and 7 of them missed 1% against
a regulated point 0.8 to 1.3% low: 10 us of transient had not settled. The
sweep now starts one step on the far side of the hints, so that the kept
point is solved by Newton from the point before it; seed 9, which missed by
1.30%, then reads 18.416 uA regulated against 18.414 uA settled. In the CI
run of commit 0231fea the new first point (101 C) of the slow_cold sweep at
-20 C and 1.32 V fell back where the old first point (100 C) had converged
directly; the point kept, 121 steps later, settles within 0.013%.

35. The datasheet's sweeps at fast_hot on the revised core
----------------------------------------------------------

``make datasheet`` on commit c965004 (with its power-up bench renamed from
the one before it) stopped at the fast_hot run of the sweeps bench: the
operating point that starts its temperature sweeps, at 27 C, failed, and
ngspice's transient fallback then failed too, with a time step too small in
an npn13G2 of the core. The sweeps start every supply's temperature sweeps
at 27 C, while the lane deck's hints at fast_hot's 1.32 V stand for 100 C.
The tt and slow_cold sweeps and the trim curves at all three corners ran.
The curves of the datasheet therefore still come from the previous core
(signoff/pending, records_revised_core).

The sweeps bench now sets each supply as the parameter vdd and reads the
circuit again, so that the hints follow the supply, and starts that supply's
temperature sweeps at the hints' own temperature. Its fast_hot run at commit
ec1f0c7 (signoff sim of the datasheet configuration, bench sweeps alone)
converged at every point without gmin or source stepping, and make datasheet
on commit 82960cb ran through at every corner; the curves
of the datasheet now come from the revised core. At 7fdf38a the sweeps take
their starting temperature from the lane deck's own hint_temp, which follows
the supply when the circuit is read again, and make datasheet on commit
91aa8b6 gave the same figures in every caption.

36. Overshoot of one sample on a slow supply ramp
-------------------------------------------------

The startup_seeds record of commit 75713e6 shows seed 29 at tt and 100 C
reaching 1.56 times its regulated current on the 1 ms ramp at 1.08 V, and
1.502 at 1.32 V, against the 1.5 that the 10 us ramp is held to in CI; the
next highest sample at 1.08 V reaches 1.40. The peak comes at 728 us, at a
supply of about 0.79 V on the way up, below the operating range, where the
output hold of this sample has let go before the loop holds its current.
The same 30 samples at tt, 100 C and 1.08 V run again on commit c7b05a9
(signoff sim of the records configuration, bench startup_1ms) gave the same
peaks, 1.5618 for seed 29, and ten of them were run again with their inner
nodes written. In seed 29 HOLD falls at 695 us, with the supply at 0.75 V,
and the outputs come on 4.2 us later, not about 2 us, because the mirror's
hold delay is longer at that supply; the peak follows 34 us after HOLD falls.
At that supply the op-amp's first stage cannot amplify: its pair has about
10 mV across drain and source (inputs at 0.45 V, tail at 0.32 V, D1 and D2 at
0.33 V). While HOLD joins D1 to OUT, VG sits at the output stage's own level;
once the join opens, D1 goes where the first stage's imbalance puts it. In
seed 29 D1 rises 50 mV above OUT, VG falls 26 mV while the supply rises, and
the taps reach +47 mV before the loop pulls VG back (seed 7, the median
sample, 7 mV and +24 mV; in seeds 10, 14 and 15 VG does not dip). Over the
ten samples the peak follows the first stage's imbalance D2 - D1 while held
(correlation 0.86) and the taps at the release, and hardly the triode
detector's release level (0.219 to 0.226 V of VA - VG, correlation 0.17):
the mismatch that matters is inside the first stage (M1 and M2 near zero
drain-source voltage, or the load M3 and M4), not in MT. A fix would hold the
outputs, and keep D1 joined to OUT, until the supply leaves the first stage
room to amplify, for example until VDD - VA_TAP exceeds a replica of M3's
source-gate voltage and the pair's saturation voltage with margin; it is a
change of the start-up cell and of the drawn core. Failure 40 made it and
did not keep it. The item stands in signoff/pending (slow_ramp_overshoot).

37. Where the loop-broken sweeps fell back
------------------------------------------

Failure 32 put the release bench's fallback at the start-up's release. Runs
of commit cda8b3c's decks on the extracted core showed otherwise. In the
three release runs that fell back in its CI run (tt, -20 C, 1.32 V;
fast_hot, -20 C, 1.08 V; slow_cold, 100 C, 1.32 V), the same sweep ended at
0.05 V steps converged directly through the release and the regulated
point; the point that fell back lay 0.55 to 0.70 V below VDD, where the core
carries four to eight times its regulated current. No node steps there
between neighbouring points (the second difference of every node over a
1 mV step stays within 0.11 mV), but Newton from the point before met singular
matrices at nodes inside the core's rppd chains, and the resistor model
warned that a terminal voltage exceeded its vmax. Tried: stepping gmin in 100
fixed steps (gminsteps=100) removed those three and gave two fallbacks at
slow_cold, -20 C, 1.32 V, where there had been none; steps of 0.5 and
0.25 mV removed some and added others. The release bench now ends its DC
sweep 40 mV past the regulated point, which a ramp of VG in time (1 mV/us,
the taps follow within a microsecond) finds first, and reads the circuit
again before the sweep so that the sweep starts from nothing and not from
the ramp's end. At the twelve CI points of commit ddbc7cf no point falls
back, and the release and restoring difference are those of the CI run of
cda8b3c to five digits.

Over 30 mismatch samples at slow_cold and fast_hot, -20 C, both supplies
(doc/records.rst, section 9, commit ec1f0c7), 5 of 120 release runs still
fell back, all at the first point, VDD - 0.1 V, where the core carries less
than 0.1 nA, and in seed 1 at slow_cold and 1.32 V the fallback left S near
VDD/2 there, so that the bench read a release at its first point. Solved
alone, three of those samples converge directly from VDD - 0.2 V with S at
1.07 V; but started there, the twelve CI points gave three fallbacks (tt,
1.08 V, at both temperature ends), and started at VDD - 0.25 V, one fallback
and a ramp that stopped at the release with a time step too small (fast_hot,
-20 C, 1.32 V). The sweep starts at VDD - 0.1 V.

The vg_sweep bench must reach 0.1 V. Its fallback at slow_cold, -20 C and
1.32 V is at VG = 0.17 V, where the triode detector asserts HOLD and D1 is
joined to the op-amp output: the detector has hysteresis (ramps of VG in
time at the twelve points: HOLD asserts at 0.07 to 0.34 V going down and
lets go at 0.25 to 0.44 V going up), so the DC curve folds there and the
point after the fold is found only by solving afresh. The other two (fast_hot,
-20 C, 1.08 V; slow_cold, 100 C, 1.32 V) lie in the core's deep overload, as
in the release bench. A ramp of VG in time below 0.65 V under VDD, tried
in place of the DC sweep there, stopped at the detector's trip at tt, -20 C,
1.32 V (VG = 0.213 V, the core drawing 2.4 mA) with a time step too small in
a Q2 unit. The vg_sweep keeps its DC sweep to 0.1 V and prints its
fallback_points; the item stays open.

The start-up bench's reference sweep at 1.32 V fell back at its first point,
101 C, one step off the hints' temperature (failure 34). The sweep, now one
file shared by the CI bench and the records, starts at the hints' own
temperature unless that is the point kept, and none of the twelve CI points
falls back.

38. The trim deck as one DC sweep of the code
---------------------------------------------

The trim deck solves each of its 64 codes as a fresh operating point from the
lane deck's hints, the pins stepped by alter. At ff_wcs_hot_low (1.08 V and
100 C, where the hints stand for -20 C) every code needs gmin stepping, and
under mismatch some fell back to a transient operating point (the crossings
record). Tried: the code as a swept source, each pin driven by its bit of it
through a B source, in two DC sweeps from code 32, so that each code starts
from the one before. Without mismatch at ff_wcs_hot_low it gave the same 64
currents to four decimals with 12 gmin steppings in place of more than 100,
in 1.6 min in place of more than 10 (design-time runs of commit c7b05a9's
netlists). But at tt under mismatch, the CI trim row, 4 to 10 codes of each
of the first six samples fell back to a transient operating point, where the
deck of fresh operating points falls back at none: a step of a pin from the
last code's solution left Newton further from the new one than the hints did.
The deck stays one fresh operating point a code, and crossings_trim_fallback
stays open.

39. Production readings at slow_cold under mismatch
----------------------------------------------------

The record function_seeds on the revised core (commit c7b05a9) gave no figure
for 5 of 30 samples at slow_cold in the function bench and 6 in the trimmed
bench. The production trim reads ITEST at 27 C and 1.20 V with the corner's
models, and each reading starts from the lane deck's hints, which at 1.20 V
stand for the typical corner; the slow corner's regulated VG lies some 40 mV
below tt's. In seeds 2, 7, 21, 22 and 23 the reading at code 16 needed gmin
stepping or the transient fallback in both of its starts (with the detector's
node T hinted and without), and in seed 22 the fallback itself stopped with a
time step too small; in seed 5 the trimmed bench's point at 1.32 V fell back.
The command benches fail such a run rather than trust it (failure 24). Every
sample at slow_cold that gave a figure is within 1.84% after trim. Not
mended: hints for the corner's own process at the reading's supply and
temperature, or a reading reached from the corner's regulated point by a
sweep, would be the next things to try.

40. An output hold that waits for the first stage's headroom, not kept
----------------------------------------------------------------------

This was the first recorded attempt at the mend that failure 36 proposes.
It brought the overshoot down at design time. Its operating points failed
in the clean-clone CI, so the core stays as it was at commit 241869a. The
attempt is on the branch headroom-hold-try (commit ad5a2ec).

The start-up cell held HOLD until the first stage could amplify:

* MR, one finger of the load M3 (2.25/40), had the pair's tail as its gate,
  so that it conducts like the load once the pair has drain-source voltage
  to spare.
* MRA (2/24) sank the op-amp's bias from MR's drain, ROOM.
* While ROOM was low, MTH held T high, and so HOLD.
* MRS added MRB (2/20) to the sink while HOLD was high, so that the release
  needed more headroom than the return.

The tail and the bias became ports of the op-amp and the start-up. The drawn
core had the five devices in row 1, right of the bias, with ROOM and ROOMB on
short Metal4 spines left of VB's line; LVS and DRC passed. The distribution
mirror's delay device MHD_P went from 0.3/100 to 0.3/200.

Design-time runs put the extra devices into the extracted netlist of commit
241869a, after the other devices of the core so that the core's mismatch
draws were kept. The 1 ms ramp of seed 29 at tt, 100 C and 1.08 V went from
1.56 to 1.008 times its regulated current. At slow_cold and -20 C, the same
seed went from 1.47 to 1.03. HOLD let go at 0.954 to 0.980 V, with 72 to
115 mV across the pair, at tt, slow_cold and fast_hot, at both temperature
ends. On a slow fall of the supply to 0.7 V and back (400 us each way,
slow_cold, -20 C, seed 29), HOLD rose once, at 0.917 V, and fell once, at
0.980 V, on the way back. The following were simulated on the way:

* No hysteresis (one sink, 2/8): HOLD toggled six times on the 1 ms ramp at
  slow_cold, -20 C. The tail steps up some 20 mV when the join of D1 to OUT
  opens.
* A held sink of 2/8, with 2/4 more while held: the regulated solution at
  1.08 V was the held one (0.07 uA on the lanes).
* A single sink of 1/4: it tripped at 63 mV of pair headroom, against 105 mV
  for 2/8 at the same W/L.
* The mirror's delay left as it was: on the 10 us ramp at 1.32 V, HOLD now
  fell late in the ramp, at 1.11 to 1.21 V, with VG still 50 mV short of the
  ramp. Peaks reached 1.4 to 1.94 (seed 29, twelve corner points).

  - With 0.3/200 the mirror let go 2.8 to 5.7 us after HOLD fell, and the
    peaks stayed at 1.11 or less.
  - With 0.3/300 fast_hot at 100 C was still 0.64% low 20 us after the ramp.

What failed is numerical. The comparator is a latch with positive feedback.
From a start with ROOM low, Newton had to flip it to find the released state.
Runs of the project's benches on the built core:

* No hint on the new nodes: the start-up bench's reference sweep at
  slow_cold began at -19 C with a transient operating point at 12.5 uA. Its
  point at -20 C came out near zero. The core loop bench fell back at
  slow_cold too.
* ROOM hinted at the deck's supply (clean-clone CI of commit b23c5ff, rc 1,
  32 min): the line bench at fast_hot failed. Its sweep starts at 1.08 V
  with the hints of 1.32 V, so ROOM was hinted above VDD. The trimmed
  bench's reading at 1.32 V at slow_cold stopped in a failed transient
  fallback.
* The comparator's node T hinted low (clean-clone CI of commit 4ad9908,
  rc 1): the function bench's power-up at fast_hot stopped with a time step
  too small at 9 us, where HOLD falls. That run solves no operating point
  before its ramp, but its uic start took the hints as well (failure 41).
  One trim sample at tt fell back. The model bench's temperature
  sweep at slow_cold ran out of its 20 minutes.
* ROOM hinted at 1.0 V and T low (commit ad5a2ec): a run of the function,
  trimmed, line, start-up, outputs and trim benches at the three corners
  passed. The model bench's temperature sweep at slow_cold had not ended
  after 18 minutes, and was stopped.

The loop-broken sweeps were also fragile:

* The VG sweep stopped at VG = 0.77 V at slow_cold, -20 C and 1.32 V. The
  transient fallback there failed with a time step too small.
* Steps of 2.5 mV ran through, but one run took 14 minutes.
* Steps of 3 mV ran every point in 90 s or less, with one fallback in 3 of
  12 runs.
* The release bench's first point, VDD - 0.1 V with the core off, fell back
  at tt and at fast_hot at -20 C and 1.32 V. Starting at VDD - 0.11, 0.12 or
  0.15 V moved the fallbacks between those points.

A comparator without a regenerative loop of its own is the next thing to
try, for example one whose hysteresis comes from the triode detector's
existing sink switch alone.

41. Power-up transients that started from the node hints
--------------------------------------------------------

The power-up benches ran their transients with uic and described them as
starting with every node at zero. They did not: ngspice loads the .nodeset
levels into the first solution of a uic transient, so the lane deck's hints
charged the core's, the op-amp's and the mirror's nodes to their regulated
levels on a dead supply. Before the ramp began, VG had fallen to -0.14 V and
HOLD to -0.24 V. This concerned the start-up, powerup and function benches of
CI, the datasheet's power-up curve and the records startup_seeds and
hold_seeds, and it is also what failure 40 says of the function bench's power-
up. At slow_cold, -20 C and 1.08 V, code 42, on a 1 us ramp (extracted core,
design-time runs of the startup_1us deck with the code changed), the hinted
start put the outputs within 0.6% of their final current 8 us after the ramp
and within 0.1% 20 us after it. From a true zero start they carry 58% of it 4
us after the ramp, 81% 14 us after it and 2.6% too much 20 us after it. An .ic
of zero at the hinted nodes outranks the hints in the transient, but ngspice
also takes it as the first guess of every DC analysis, and the start-up
bench's reference sweep at slow_cold, -20 C and 1.08 V then fell back to a
transient operating point and came out near zero. Every power-up now starts
without uic, from the operating point of the dead supply, which the hints only
seed: the source's DC value is 0 V during the transient. At the twelve start-
up points of CI the rows still hold (design-time runs of the startup, powerup
and function benches at the three corners, nominal). The records startup_seeds
and hold_seeds were run again on the mended decks (commit 6ac60b8). Over 30
samples at tt the 1 us ramp now reads up to 0.38% 20 us after it, against
0.026% from the hints, and the highest 10 us peak at slow_cold rose from 1.36
to 1.44. Three runs, one of the hold ramp and two of startup_seeds, stopped
with a time step too small at an npn13G2 of Q2 where HOLD lets go, which no
run from the hints had done. The same point without hints and without a ramp,
a plain operating point (design-time run, the deck is not kept), failed direct
Newton, gmin and source stepping, and the transient fallback ended at 20.08 uA
against 19.94 uA with the core extracted, and at 14.67 uA, with VA 24 mV above
VB, with the core as schematic.
