# bidtrim

bidtrim is a trimmed bias-current hard macro for SerDes lanes on IHP SG13G2. A
Banba current-mode bandgap sets a branch current from a PTAT term and a CTAT
term whose ratio cancels the rppd temperature coefficient. A 6-bit
binary-weighted PMOS trim array copies it into a reference current, and a
cascoded PMOS distribution mirror delivers eight 20 uA lane currents and one
test current. One production trim at 27 C and 1.20 V holds every output within
5% of 20 uA. The macro runs from 1.08 to 1.32 V on sg13_lv devices over -20 to
100 C.

```
             VDD
   +----------+----------+---------------------+
   p1         p2         p3 + trim_array <---- TRIM5..TRIM0
   |VA        |VB        |IREF
 Q1x4 R1   R3 R2         +---> dist_mirror ---> IOUT7..IOUT0, ITEST
   |  Q2x32   |
  VSS         VSS
 tap of R1 --> error_amp INN -+
 tap of R2 --> error_amp INP -+--> AMP_OUT == VG (gates of p1, p2, p3, trim) <-- startup
```

## Results

The figures below come from the two sign-off runs that .ci/run made on a clean
clone of commit d94918f with an empty HOME, over the corners tt (1.20 V,
27 C), slow_cold (ss, wcs passives, 1.08 V, -20 C) and fast_hot (ff, bcs
passives, 1.32 V, 100 C). Where a row has mismatch samples, 30 fixed seeds were
run. The source column says what was simulated: E+S is the extracted drawn
core with the trim array and the distribution mirror as schematics, E the
extracted core alone, and M the error model against E+S. The trim and matching
rows of the specification are judged on the schematic of the blocks that stay
schematic, with the core extracted as in every other row.

The sign-off runs and their wall times on 8 cores are listed below.

| Configuration | Kind | Last line | Wall time |
|---|---|---|---|
| signoff/bandgap.toml | analog: DRC, LVS, extraction, core loop, layout fault | SIGNOFF PASS | 22 s |
| signoff/bidtrim.toml | models: every row of the macro, two circuit faults | SIGNOFF PASS | 1,737 s |

All of .ci/run took 29 min 58 s, with the project cloned beside ../shared, so
the lock of the specification's limits was compared as well (LOCK PASS in both
configurations). The rows of signoff/bidtrim.toml and the one
row of signoff/bandgap.toml are given below.

| Row | Limit | Result over the run | Source | Status |
|---|---|---|---|---|
| function_typical | at most 5% | 0.05% at tt | E+S | met |
| function_corners | at most 5% | 0.05 to 0.31% | E+S | met |
| output_accuracy | at most 5% | 0.23 to 0.40% | E+S | met |
| trim_step | 0.5 to 1.5% | 0.70 to 0.90% | E+S | met |
| trim_monotonic | 0 steps | 0 in every sample | E+S | met |
| trim_dnl | at most 0.5 LSB | 0.03 to 0.21 LSB | E+S | met |
| trim_range | code 2 to 61 | 11.9 to 48.1 (mean -3 sigma to mean +3 sigma) | E+S | met |
| output_matching | at most 1% | 0.30% at tt | E+S | met |
| line_regulation | at most 2% | 0.14 to 0.24% | E+S | met |
| loop_phase_margin | at least 50 deg | 62.9 to 64.7 deg | E+S | met |
| core_phase_margin | at least 50 deg | 62.9 to 64.7 deg | E | met |
| startup_settling | at most 1% | 0 to 0.029% | E+S | met |
| startup_not_stuck | at least 16 uA | 18.5 to 22.5 uA | E+S | met |
| quiescent_current | at most 120 uA | 58.4 uA at tt | E+S | met |
| model_agreement | at most 0.5% | 0.10 to 0.18% | M | met |
| output_noise (stretch) | at most 0.1% | 0.114 to 0.115% | E+S | missed |
| untrimmed_spread (stretch) | at most 0.02 | 0.0156 at tt | E+S | met |
| startup_regulated (project row) | at most 2 mV | 0.24 to 0.63 mV | E+S | met |
| startup_overshoot (project row) | at most 1.5 | 1.08 to 1.40 | E+S | met |
| startup_release (project row) | at most 0.8 | 0.49 to 0.73 | E+S | met |
| startup_release_cold (project row) | 0.62 to 0.8 at -20 C | 0.71 to 0.73 | E+S | met |
| startup_restoring (project row) | at least 3.5 mV | 20.5 to 32.6 mV | E+S | met |
| single_state (project row) | exactly 1 crossing | 1 in every run | E+S | met |
| amp_offset (project row) | at most 0.6 mV | 0.41 mV sigma at tt | E+S | met |
| model_tempco (project row) | at most 50 ppm/C | 24.4 to 40.8 ppm/C | M | met |

DRC, LVS and extraction of the drawn core passed in the same run, and the
three planted faults were caught: q2_emitter_open failed LVS, startup_stuck
failed startup_regulated, and r3_short failed model_tempco. signoff noted
that the vg_sweep bench (three of twelve runs, past the fold of the triode
detector's hysteresis or in the core's deep overload, design failure 37)
reached an operating point only through ngspice's transient fallback; the
bench prints how many as fallback_points, and the item stays open in
signoff/pending. The release and start-up benches no longer fall back in CI.
The core at d94918f is that of commit f20b6fe (a headroom hold tried in
between was not kept, design failure 40). Its power-up benches start from the
operating point of the dead supply, where they had started from the lane
deck's node hints (design failure 41), so the power-up peak rose from 1.36 to
1.40. The datasheet is doc/datasheet.rst.

## Blocks

The macro is built from five leaf cells and two hand-written levels above them.

| Cell | Kind | Contents |
|---|---|---|
| banba_core | xschem leaf | p1 and p2, Q1 (4 x npn13G2), Q2 (32 x npn13G2), R1, R2, R3 from one rppd unit |
| error_amp | xschem leaf | two-stage Miller op-amp with an undegenerated weak-inversion NMOS pair, its own bias, and switches that join D1 to OUT while the start-up pulls or the core is in triode |
| startup | xschem leaf | rppd replica of the R1 leg that holds VG low until its diode conducts, and the triode detector that drives HOLD |
| trim_array | xschem leaf | p3 and six binary-weighted PMOS bits with switches and inverters |
| dist_mirror | xschem leaf | cascoded NMOS input mirror, nine cascoded PMOS outputs, and the output hold that keeps the input mirror off while HOLD is asserted |
| bandgap | cells/bandgap.spice, layout/bandgap.tcl | banba_core, error_amp and startup; the drawn core |
| bidtrim | cells/bidtrim.spice | bandgap with AMP_OUT joined to VG and HOLD to dist_mirror, trim_array and dist_mirror |

The leaf schematics in cells/ are drawn in xschem and netlisted by xschem with
the kit's xschemrc (`make netlist`). In the core, the diodes and the resistor
units are vectored instances, so Q2[31:0] is written as 32 separate npn13G2 and
each resistor chain is one vectored instance per section between taps. No
device carries a multiplier above 1, because copies made with m share one
mismatch draw. The order of the devices in a schematic file sets their order
in the netlist, and with it the mismatch draw that each device takes for a
given seed. The outputs of the distribution mirror are therefore drawn one by
one in lane order, which a vectored pair of output and cascode could not keep.
The MOS junction areas and perimeters (as, ad, ps, pd) are those of the kit's
layout generator, with 0.34 um end and 0.38 um shared diffusion per finger.
tests/test_schematics.py checks them together with the ports and the device
sizes and counts of every leaf.
The trim array and the distribution mirror stay schematic.

## Drawn core

The cell bandgap is drawn by layout/bandgap.tcl, a Magic script that `make
layout` runs in batch to write build/layout/bandgap.gds (never committed). It
places the kit's npn13G2 cells and the kit's Magic device generators and wires
them with straight segments. The diodes form an 8 x 8 array with Q1 in the
centre 2 x 2 and a ring of dummies, each cell's substrate ring contacted. The
68 rppd units of R1, R2 and R3 stand in one row, R1 and R2 interleaved unit by
unit, R3 in the centre and a dummy at each end. p1 and p2 are 192 unit fingers
in A B B A columns with dummy columns, inside one n-well ring. The error
amplifier's pair is a row A B B A with a dummy finger at each end, its loads
are A B B A in stacked rows with end dummies, and the Miller capacitor is
three plates. The triode detector MT sits in an n-well of its own, tied to
VA, and the start-up's sixteen rppd replica units stand beside the start-up.
Magic leaves EXTBlock and the rhigh nSD out of its GDS, so
layout/resistor_layers.py adds them. The drawn core is shown in
doc/bandgap_layout.png (made by `make plot`).

`make extracted` takes the extracted netlist that the rows simulate
(build/bandgap.pex.spice). layout/rules.py measures LU.b and the wide-metal
spacing rules on the built GDS (`make rules`).

## Use

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Magic,
the kit's KLayout Python (named by PYTHON_EXE) and `signoff`, the project's
sign-off tool. The Python packages of requirements.txt are installed into
build/venv by every target that needs them. Every target that simulates the
core builds the netlists, the drawn core and its extraction first.

The main job, the production trim and power-up of the whole macro at the
typical corner:

    make function

The tests, which build the netlists, the drawn core and its extraction first:

    make test

`make signoff` runs the whole sign-off of both configurations,
`signoff run signoff/bandgap.toml` (the drawn core: DRC, LVS, extraction and
its loop) and `signoff run signoff/bidtrim.toml` (the macro with the extracted
core). Only SIGNOFF PASS, the last line of a run, is signed off; SIGNOFF OPEN
means that all that failed is on the pending list, signoff/pending. Runs too
long for CI are make targets recorded in doc/records.rst.

## Production trim

bidtrim/trim.py is the production procedure. The tester forces ITEST to 0.60 V
at 27 C and 1.20 V and reads its current at codes 16 and 48. The code that
gives 20 uA is interpolated, written, and verified together with its two
neighbours, and the code that reads closest to 20 uA is kept. A missing,
garbled or implausible reading stops the procedure with an error that names
the code.

`make trim-report` runs the procedure on 10,000 dies drawn from the error model
at each sign-off corner and writes the error before and after trim; its last
record is in doc/records.rst.

## Error model

bidtrim/model.py predicts every output against temperature and trim code from
the core's terms: a PTAT current (k T / q) ln(N) / R3(T), a CTAT current
V_A(T) / R1(T), the rppd temperature coefficients, each trim bit's weight and
each output's mirror ratio. The model bench (benches/model.py) fits these at
the corner from block runs of its own at -10, 10, 45, 70 and 90 C, checks that
the fitted terms reproduce the core's own (V(VB) - V(VQ2))/R3 and V(VA)/R1,
runs the production trim on the transistors, and compares the model with the
transistors at -20, 27 and 100 C. The row model_agreement holds that
difference, and the project's row model_tempco holds the model's temperature
coefficient, which the planted fault r3_short (R3 one unit short in the
schematic and the layout alike) must break.

## Datasheet

The datasheet is doc/datasheet.rst. Its curves are made by `make datasheet`
from runs of its own (benches/datasheet/), except the trim report's histogram
and the picture of the drawn core (`make plot`).
