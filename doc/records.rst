.. ------------------------------------------------------------------
.. records.rst   recorded runs outside CI
.. ------------------------------------------------------------------

Recorded runs
=============

The runs below are too long for CI. Each is a make target of
benches/records/records.mk that runs ``signoff sim`` on the records
configuration benches/records/records.toml, which includes the sign-off
configuration and adds the crossing corners and the record benches. Every
figure comes from the schematic: transistor-level netlists of the leaf cells
with junction areas and estimated wire loads, as in CI. None comes from an
extracted layout or the model.

Mismatch samples use ngspice seeds 1 to 30 (sample N runs with
``.option seed=N``, the draw that signoff makes when no ``--seed`` is given).
``SEEDS=3`` gives a trial of any target, and a trial never overwrites the
committed bit weights. A target stamps the commit and a digest of the netlists,
cells, decks and configurations before its runs, and its summary
(build/records/TARGET.txt) fails when a run gave no figure or when any of those
files changed while it ran. A row that misses is printed as missed and does
not stop the target.

The records below were made on commit f50fbf3 in a fresh clone with the
records' own files added, which is what "with uncommitted changes" refers to.
The error amplifier and the start-up were being redesigned in the working copy
at the time, so these records hold the committed design only.

1. Crossings
------------

Each block's shortest benches are run at corners that sign-off does not hold:
startup and loop for the bandgap core, error amplifier and start-up, trim for
the trim array, and outputs and line for the distribution mirror. Rows with
mismatch samples (trim and outputs) run their 30 samples and the other rows
run without mismatch. The start-up rows keep their own points (-20 and 100 C,
1.08 and 1.32 V) at each crossing's process and passives, and trim_range keeps
27 C and 1.20 V.

The crossings are defined as follows.

============== ======= ======== ======= ======
Corner         Process Passives Supply  Temp
============== ======= ======== ======= ======
ss_bcs_cold    ss      bcs      1.08 V  -20 C
ff_bcs_hot_low ff      bcs      1.08 V  100 C
ff_wcs_hot_low ff      wcs      1.08 V  100 C
sf             sf      typ      1.20 V  27 C
fs             fs      typ      1.20 V  27 C
============== ======= ======== ======= ======

The sf and fs corners are run at 27 C and 1.20 V only.

The full run is listed below.

======== ==============================================
Command  ``make crossings``
Commit   f50fbf3 with uncommitted changes
Date     2026-12-25, 14:37 UTC
Wall     51.7 min on 2 cores
Result   45 met, 5 stretch rows missed, 5 not measured
======== ==============================================

The worst figure of each row at each crossing is given below, against the
limit of that row. Rows with samples give the worst sample, or the statistic
that the row names.

================= ============ =========== ============== ============== ======== =========
Row               Limit        ss_bcs_cold ff_bcs_hot_low ff_wcs_hot_low sf       fs
================= ============ =========== ============== ============== ======== =========
line_regulation   <= 2 %       0.163       0.296          0.273          0.203    0.209
loop_phase_margin >= 50 deg    80.5        81.4           84.7           83.6     84.2
startup_settling  <= 1 %       0           0              0.0016         0        0.0005
startup_not_stuck >= 16 uA     22.21       22.35          18.50          20.16    20.15
startup_regulated <= 2 mV      0.222       0.174          0.070          0.139    0.222
trim_step         0.5 to 1.5 % 0.836       0.814          0.674          0.749    no figure
trim_monotonic    0 steps      0           0              0              0        no figure
trim_dnl          <= 0.5 LSB   0.246       0.198          0.210          0.233    no figure
trim_range        code 2 to 61 no figure   8.0            52.2           19.8     no figure
output_matching   <= 1 %       0.329       0.275          0.292          0.316    0.314
untrimmed_spread  <= 0.02      0.0206      0.0260         0.0267         0.0242   0.0254
================= ============ =========== ============== ============== ======== =========

untrimmed_spread is a stretch row and misses at every crossing, as it does at
the sign-off corners.

The five rows without a figure are failures of the trim bench's operating
point under mismatch. At fs, seed 4 failed on 32 of the 64 codes and seed 29
on one code, both at the corner and at 27 C and 1.20 V. At ss_bcs_cold, seed 21
failed on 4 codes at 27 C and 1.20 V. In each failed code ngspice fell through
gmin and source stepping to a transient operating point that stopped on
"timestep too small", and such a run took about 8 min against 15 s for a
converged one. No sample at the sign-off corners fails in this way, so CI does
not see it.

An earlier attempt on the working copy of the same time, whose error amplifier
had uncommitted changes, was stopped during the trim bench at ss_bcs_cold
after 7 min. Seed 1 had lost its operating point on 9 of 45 codes and seed 3 on
3 of 60.

2. Output compliance
--------------------

Each output in turn is forced by a voltage source swept from 0 V to VDD in
5 mV steps while the other seven stay on their lane loads, at code 32 and
without mismatch. The knee is the lowest voltage above the lane's operating
voltage at which the output current has fallen 1% below its value at that
operating voltage. The swept output keeps its lane load, whose current the
source supplies, so the ammeter still reads the output alone.

The run is listed below.

======== ==================================
Command  ``make compliance_sweep``
Commit   f50fbf3 with uncommitted changes
Date     2026-12-25, 15:42 UTC
Wall     0.2 min on 2 cores
Result   every output swept at each corner
======== ==================================

The figures at each sign-off corner are given below. Without mismatch the eight
outputs agree to within 0.1 mV, so one value stands for all of them. Headroom
is VDD less the knee, and margin is the knee less the lane's operating voltage.

========= ========== ========== ======== ======== ========
Corner    Lane       Current    Knee     Headroom Margin
========= ========== ========== ======== ======== ========
tt        0.420 V    20.23 uA   0.959 V  0.241 V  0.538 V
slow_cold 0.470 V    18.45 uA   0.866 V  0.214 V  0.395 V
fast_hot  0.369 V    22.42 uA   1.041 V  0.279 V  0.672 V
========= ========== ========== ======== ======== ========

The outputs hold within 1% up to VDD - 0.21 V at slow_cold, which is above the
VDD - 0.45 V that the design review asked for, and 0.40 V above the lane's own
operating voltage there.

3. Start-up over mismatch seeds
-------------------------------

Each sample is judged against its own regulated operating point, solved in the
same run with the nodes preset to the normal state. The error is taken 20 us
after the supply reaches its final value, and the peak is the largest output
current over the transient (from the start of the dip for the brown-out) as a
ratio to the same output's regulated current. The 10 us ramp runs at the three
sign-off corners, and the 1 us ramp, the 1 ms ramp and the brown-out (1 us
edges into and out of 0.5 V, held for 5 us after the macro has settled) at tt,
each at -20 and 100 C, 1.08 and 1.32 V.

The full run has not been made yet. Its command is ``make startup_seeds``,
and it takes about 35 min on 2 cores (about 13 s a run for the 1 ms ramp and
3 to 6 s for the others).

A 3-seed trial on the working copy of 2026-12-25, 14:26 UTC (commit f50fbf3
with an uncommitted error amplifier) ran every event and is not a record. In
one of its 72 runs (fast_hot, -20 C, 1.32 V, seed 2) the regulated operating
point was not found: direct Newton, gmin and source stepping failed and the
transient operating point settled in the zero state at 0.0002 uA a lane, while
the same run's power-up settled at 22.5 uA. Such a run has no reference, so the
summary lists it as not judged and the target fails. The peaks of that trial
reached 5.3 times the regulated current on the 10 us ramp (fast_hot, -20 C)
and 7.1 times on the 1 us ramp (tt, -20 C, 1.32 V).

4. Production trim over mismatch seeds
--------------------------------------

The function bench (production trim, then power-up of the whole macro) and the
trimmed bench (the same code over -20 to 100 C and 1.08 to 1.32 V) run over 30
samples at each sign-off corner. The worst output error against 20 uA is kept
for each sample.

The full run has not been made yet. Its command is ``make function_seeds``,
and it takes about 10 min on 2 cores.

A 3-seed trial on commit f50fbf3, with netlists built from the committed
cells, gave a worst error of 0.92% for function and 1.17% for trimmed, with no
sample above 5%. It is a trial and not a record.

5. Trim bit weights
-------------------

The 64-code trim deck runs over 30 samples at each sign-off corner. The weight
of bit k is the mean current step of the 32 code pairs that differ in bit k
alone, in mean steps (LSB) of the same sample, so an ideal array gives 1, 2, 4,
8, 16 and 32. The weights of every sample are kept in doc/records/
trim_bit_weights.csv, which the target writes, and the production trim report
takes its bit-weight sigma from that file.

The full run is listed below.

======== ==============================================
Command  ``make trim_seeds``
Commit   f50fbf3 with uncommitted changes
Date     2026-12-25, 15:28 UTC
Wall     12.6 min on 2 cores
Result   90 of 90 runs measured
======== ==============================================

The mean and sigma of each bit's weight over the 30 samples are given below,
with the mean step of the array.

========= ======== ============= ============= ============= ============= ============== ==============
Corner    Step     Bit 0         Bit 1         Bit 2         Bit 3         Bit 4          Bit 5
========= ======== ============= ============= ============= ============= ============== ==============
tt        0.159 uA 0.999, 0.0089 2.000, 0.0106 3.996, 0.0174 8.003, 0.0235 16.006, 0.0323 31.996, 0.0415
slow_cold 0.145 uA 0.998, 0.0101 2.000, 0.0121 3.996, 0.0200 8.003, 0.0268 16.007, 0.0369 31.996, 0.0472
fast_hot  0.174 uA 0.999, 0.0077 2.000, 0.0091 3.996, 0.0148 8.002, 0.0201 16.005, 0.0277 31.996, 0.0357
========= ======== ============= ============= ============= ============= ============== ==============

Each cell gives the mean and then the sigma, in LSB. The largest sigma is that
of bit 5 at slow_cold, 0.047 LSB.
