.. ------------------------------------------------------------------
.. datasheet.rst   bidtrim trimmed bias-current macro
.. ------------------------------------------------------------------

bidtrim: trimmed 8 x 20 uA bias-current macro
=============================================

1. Description
--------------

bidtrim is a bias-current hard macro for the SerDes lanes of an optical-link
transceiver on IHP SG13G2. It delivers eight 20 uA currents into the lanes'
CML tail diodes and one replica current for production test. After a one-point
trim at 27 C and 1.20 V every output stays within 5% of 20 uA from -20 to
100 C and from 1.08 to 1.32 V. Every device is a thin-oxide sg13_lv transistor
or a kit passive.

The reference is a Banba current-mode bandgap. One two-stage Miller op-amp
forces the two diode nodes equal, so each of the matched branch PMOS carries
a PTAT current VT ln(8)/R3 and a CTAT current Vf/R2. R2/R3 is chosen so that
the rising rppd resistance cancels in the output current. A start-up circuit
holds the loop out of its zero state until a replica of the R1 leg conducts,
and lets go at 0.71 to 0.73 of the regulated current at -20 C (start-up
release in section 5). A triode detector holds the outputs off while the
branch PMOS are in triode or VG lies far below its regulated level, so that
the outputs come up with the limited overshoot that sections 5 and 7 give. A
6-bit binary-weighted PMOS trim array copies the branch current into the
reference current IREF, and a cascoded PMOS distribution mirror turns IREF
into the outputs.

The macro has no logic. The trim pins are static CMOS levels from the SoC's
fuse or register bank, so there is no logic testbench, reset test or digital
implementation flow for it.

2. Block diagram
----------------

The drawn core (cell bandgap) holds the Banba core, the op-amp and the
start-up. The trim array and the distribution mirror are delivered as
schematics.

::

                VDD
      +----------+----------+---------------------+
      p1         p2         p3 + trim_array <---- TRIM5..TRIM0
      |VA        |VB        |IREF
    Q1x4 R1   R3 R2         +---> dist_mirror ---> IOUT7..IOUT0, ITEST
      |  Q2x32   |
     VSS         VSS
    tap of R1 --> error_amp INN -+
    tap of R2 --> error_amp INP -+--> AMP_OUT == VG (gates of p1, p2, p3, trim) <-- startup

3. Pins
-------

The pins of the top cell bidtrim are listed below.

========== ========= ==========================================================
Pin        Direction Function
========== ========= ==========================================================
VDD        supply    1.08 to 1.32 V
VSS        ground    substrate and analog ground
TRIM5..0   input     static trim code, 0 to 63; each bit adds 2^k LSB to IREF
IOUT7..0   output    20 uA sourced into a lane's CML tail diode
ITEST      output    replica of IOUT, forced to 0.60 V by the tester during trim
========== ========= ==========================================================

ITEST is left open in the application, where it draws no current.

4. Operating conditions
-----------------------

The macro is specified under the conditions below.

==================================== ============================ =========
Parameter                            Range                        Unit
==================================== ============================ =========
Supply VDD                           1.08 to 1.32                 V
Junction temperature                 -20 to 100                   C
Trim pin levels                      VSS or VDD, static            
Output voltage, IOUT and ITEST       0 to VDD - 0.45              V
ITEST during trim                    forced to 0.60 V, 27 C, 1.20 V
Lane load                            CML tail diode, 150 fF route
==================================== ============================ =========

5. Electrical characteristics
-----------------------------

The table below gives the minimum, typical and maximum over the sign-off
corners tt (1.20 V, 27 C), slow_cold (ss, wcs passives, 1.08 V, -20 C) and
fast_hot (ff, bcs passives, 1.32 V, 100 C), with 30 mismatch samples where a
row says so. The source column says what was simulated. E+S is the extracted
drawn core with the trim array and distribution mirror as schematics, E the
extracted core alone, S the schematic, and M the Python error model. The run
column names the run that gave the figures (section 9).

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 6 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Output error after trim
     - -20 to 100 C, 1.08 to 1.32 V, code picked at 27 C and 1.20 V
     - 0.23
     -
     - 0.40
     - %
     - E+S
     - CI
   * - Output error after trim, 30 samples
     - each sample trimmed, then powered up at the corner; 25 of 30 samples at slow_cold
     -
     - 0.76
     - 1.60
     - %
     - E+S
     - R4
   * - Trim step
     - 30 samples
     - 0.70
     -
     - 0.90
     - %
     - E+S
     - CI
   * - Trim DNL
     - 30 samples
     -
     -
     - 0.21
     - LSB
     - E+S
     - CI
   * - Code at 20 uA
     - mean -3 sigma to mean +3 sigma
     - 11.9
     -
     - 48.1
     -
     - E+S
     - CI
   * - Output to output sigma
     - tt, 30 samples
     -
     - 0.30
     -
     - %
     - E+S
     - CI
   * - Untrimmed mean current sigma
     - tt, 30 samples, code 32
     -
     - 1.56
     -
     - %
     - E+S
     - CI
   * - Op-amp offset sigma at the taps
     - tt, 30 samples
     -
     - 0.41
     -
     - mV
     - E+S
     - CI
   * - Line regulation
     - 1.08 to 1.32 V
     - 0.14
     -
     - 0.24
     - %
     - E+S
     - CI
   * - Loop phase margin
     - loop broken between AMP_OUT and VG
     - 62.9
     - 64.0
     - 64.7
     - deg
     - E
     - CI
   * - Loop crossover
     - as above
     - 83
     - 111
     - 145
     - kHz
     - E
     - CI
   * - Settling after power-up
     - 20 us after a 10 us ramp, -20 and 100 C, 1.08 and 1.32 V
     -
     -
     - 0.029
     - %
     - E+S
     - CI
   * - Power-up peak over final current
     - as above
     - 1.08
     -
     - 1.40
     -
     - E+S
     - CI
   * - Op-amp input difference after power-up
     - as above
     - 0.24
     -
     - 0.63
     - mV
     - E+S
     - CI
   * - Start-up release over regulated current
     - loop broken at VG, -20 and 100 C, 1.08 and 1.32 V
     - 0.49
     -
     - 0.73
     -
     - E+S
     - CI
   * - Op-amp input difference at the release
     - as above
     - 20.5
     -
     - 32.6
     - mV
     - E+S
     - CI
   * - Quiescent current
     - tt, excluding delivered currents
     -
     - 58.4
     -
     - uA
     - E+S
     - CI
   * - Output noise
     - 1 kHz to 10 MHz
     - 0.114
     -
     - 0.115
     - % rms
     - E+S
     - CI
   * - Output noise density
     - 1 kHz / 1 MHz, tt
     -
     - 51 / 11
     -
     - pA/rtHz
     - S
     - DS
   * - Output headroom
     - VDD less the voltage where the output falls 1%
     - 0.21
     - 0.24
     - 0.28
     - V
     - E+S
     - R2
   * - Model against transistors
     - trimmed, -20, 27 and 100 C
     - 0.10
     - 0.13
     - 0.18
     - %
     - M
     - CI
   * - Yield after trim, model dies
     - 10,000 dies, -20, 27 and 100 C
     - 100
     -
     -
     - %
     - M
     - TR

Every row above from the CI run is met on the revised core. The output noise
(0.114 to 0.115% against 0.1%) misses its stretch goal; section 8 lists what
stays open. Every row comes from the revised core. In the 30-sample row, 5 of
the 30 samples at slow_cold gave no figure, because their production reading
needed the transient fallback (doc/records.rst, section 4).

6. Production trim
------------------

The trim is made once, at 27 C and 1.20 V, on ITEST forced to 0.60 V through
the tester's contact. The tester reads ITEST at codes 16 and 48, interpolates
the code that gives 20 uA, writes it, reads that code and its two neighbours,
and keeps the one that reads closest to 20 uA. A missing, garbled or
implausible reading (outside 2 to 60 uA) stops the procedure with an error
that names the code. The procedure is bidtrim/trim.py.

The trim was run on the transistors in the function and trimmed benches at
every corner and over 30 mismatch samples, and on 10,000 dies drawn from the
error model with the sigmas of the 30-sample records. The figures are given
below.

==================================== ========= ========= ========= ===== ====
Figure                               tt        slow_cold fast_hot  Src   Run
==================================== ========= ========= ========= ===== ====
ITEST error before trim, nominal     1.59%     7.21%     12.53%    E+S   CI
Worst output after trim, nominal     0.05%     0.31%     0.25%     E+S   CI
Worst output after trim, 30 samples  1.39%     1.45%     1.60%     E+S   R4
Model dies before trim, p99          5.80%     11.30%    17.64%    M     TR
Model dies after trim, p99           1.70%     1.85%     1.55%     M     TR
Model dies after trim, largest       2.34%     2.40%     2.18%     M     TR
Model dies within 5% after trim      100%      100%      100%      M     TR
==================================== ========= ========= ========= ===== ====

In the 30-sample transistor row, 25 of the 30 samples at slow_cold gave a
figure (run R4): the other five stopped in their production readings. The
nominal and 30-sample transistor rows are taken after a power-up at the
corner's own supply and temperature. The model dies are judged at -20, 27 and
100 C at the corner's supply, because the model has no supply term.

Before trim, the process corners of the rppd sheet resistance and mismatch
put the outputs up to 21% from 20 uA (model dies, run TR). After trim what
remains is half a step, the drift over temperature that a one-point trim
cannot remove, and the mismatch of each output against ITEST. Figure 7 shows the error of the model
dies before and after trim.

7. Application information
--------------------------

Each output sources 20 uA into the diode-connected NMOS of a lane's CML tail,
which sits near 0.42 V at tt and 0.47 V at slow_cold. The outputs hold within
1% of their current up to 0.21 V below VDD at slow_cold, so a lane diode up to
about VDD - 0.45 V leaves a wide margin. The route from a pin to its lane is
best kept short and shielded from the lane's switching nodes, because the
output is a high-impedance cascode node. The lane load of every run is a
diode-connected NMOS (W = 4 um, L = 1 um, two fingers) with 150 fF of route.

The outputs come up with the supply. While the supply is too low for the
branch PMOS to leave triode, the core's HOLD signal keeps the distribution
mirror's input off, so no output carries current. The hold lets go at 0.83 to
0.84 V at slow_cold and -20 C (a 200 us ramp, 25 of 30 samples measured, run
R10) and near 0.75 V at tt and 100 C (ten samples of a 1 ms ramp, design
failure 36), and the mirror's own delay adds about 2 us (about 4 us at
0.75 V). On the
10 us ramp of the sign-off benches the lane current peaks at 1.40 times its
final value or less (section 5) and settles within 0.03% of it 20 us after
the end of the ramp. A 1 us ramp settles more slowly. At slow_cold, -20 C and
1.08 V the outputs come on low, overshoot, and are still 2.7% above their
final current 20 us after the ramp, where at tt they are within 0.37% and at
fast_hot within 0.04% (code 32, no mismatch, run R11). Over 30 mismatch
samples at tt (doc/records.rst, section 3) the 1 us ramp settles within 0.38%
20 us after it, and the 1 us and 1 ms ramps and a dip to 0.5 V peak at 1.40
times or less, but for one sample that reaches 1.56 times on the 1 ms ramp,
because its hold lets go at 0.75 V before the op-amp's first stage can
amplify (section 8).

In ngspice a plain operating point of the macro can end on a wrong state
without an error. At slow_cold it fails direct Newton, gmin stepping and
source stepping, and the transient fallback then ends away from the regulated
state. A simulation of the macro therefore starts it from a supply ramp that
begins at the operating point of the dead supply, or gives .nodeset hints of
the regulated levels, as the lane deck of the benches does. A transient run
with uic takes such hints as its first solution, so a ramp after hints is run
without uic.

ITEST is used only on the tester. In the application it is left open.

8. Open items
-------------

The items below are not met or not built, and stand in signoff/pending.

=========================== ===================================================
Item                        State
=========================== ===================================================
Output noise (stretch)      0.11% rms, against 0.1%
Fallback in the VG sweeps   one point of some VG sweeps needs ngspice's
                            transient fallback, past the triode detector's
                            fold or in the core's deep overload
Hold chatter                HOLD toggles on a slow fall through about 0.8 V
                            (22 of 25 samples of record hold_seeds)
Slow ramp overshoot         one sample of 30 reaches 1.56 times its current on
                            a 1 ms ramp at tt and 100 C, against 1.5; a first
                            mend was not kept (design failure 40)
Trim deck at ff_wcs_hot_low codes need gmin stepping and some fall back
Records on this revision    crossings stopped inside the trim runs at
                            ff_wcs_hot_low; 5 of 30 samples at slow_cold
                            without a figure in the production trim record
Records from the node hints the power-up records crossings and
                            function_seeds started their transients from the
                            benches' node hints (design failure 41) and have
                            not been run again
Start-up stops at release   2 of 720 start-up record runs and one hold ramp
                            stopped with a time step too small where HOLD
                            lets go
TC trim                     not built: the trim at a second temperature
Lane-count option           not built: the 4- and 16-lane builds and enables
Drawn trim and distribution not built: the trim array and the distribution
                            mirror are delivered as schematics
=========================== ===================================================

9. Runs
-------

Each figure of this datasheet comes from one of the runs below. Records are
described in doc/records.rst.

===== =========================================================================
Run   Description
===== =========================================================================
CI    ``signoff run`` of signoff/bidtrim.toml and signoff/bandgap.toml in .ci/run
      on a clean clone of commit d94918f
R2    record compliance_sweep, commit c7b05a9
R4    record function_seeds, commit c7b05a9
DS    ``make datasheet``, commit 6ac60b8, nominal, no mismatch
TR    ``make trim-report``, commit 8ec5615
R10   record hold_seeds, commit 6ac60b8
R11   ``signoff sim`` of the record bench startup_1us at the sign-off corners,
      commit 6ac60b8 (doc/records.rst section 11)
===== =========================================================================

10. Curves
----------

The curves below are made by ``make datasheet`` (benches/datasheet/plot.py)
from runs that it makes itself, and the last two by ``make trim-report`` and
``make plot``. Each caption names its source. Every figure shows the revised
core.

.. figure:: datasheet_temperature.png

   Figure 1. Trimmed output against temperature at 1.08, 1.20 and 1.32 V, with
   the code picked at 27 C and 1.20 V (E+S, run DS). The worst error is 0.23%
   at tt, 0.32% at slow_cold and 0.41% at fast_hot.

.. figure:: datasheet_supply.png

   Figure 2. Trimmed output against supply at each corner's temperature (E+S,
   run DS). From 1.08 to 1.32 V it moves by 0.20% at tt.

.. figure:: datasheet_trim.png

   Figure 3. ITEST against trim code at each corner's supply and temperature
   (E+S, run DS). The LSB is 0.72 to 0.87% of the current at the target.

.. figure:: datasheet_powerup.png

   Figure 4. Lane 0 during a 10 us supply ramp at tt, code 32, from the
   operating point of the dead supply (E+S, run DS). The peak reaches 1.16 to
   1.38 times the final current, the most at -20 C and 1.32 V.

.. figure:: datasheet_loop.png

   Figure 5. Loop gain and phase of the core with the loop broken between
   AMP_OUT and VG (E, run DS). The phase margin is 62.9 to 64.7 degrees and
   the crossover 83 to 145 kHz.

.. figure:: datasheet_noise.png

   Figure 6. Noise current density of one output at tt (S, with E+S dashed,
   run DS). From 1 kHz to 10 MHz it integrates to 0.116% of the output
   (0.115% with the core extracted).

.. figure:: trim_report.png

   Figure 7. Worst output error over -20 to 100 C of 10,000 model dies at
   each corner, before trim (code 32) and after (M, run TR).

.. figure:: bandgap_layout.png

   Figure 8. The drawn core, 221 x 295 um (``make plot`` from the GDS that
   ``make layout`` writes).
