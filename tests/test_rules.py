# ------------------------------------------------------------------
# test_rules.py   known answers for layout/rules.py
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
DRAW = ROOT / "tests" / "cases" / "rules_cases.py"


def kit_python():
    # the venv has no klayout module, so both scripts run under the kit's Python
    python = os.environ.get("PYTHON_EXE")
    if not python or not shutil.which(python):
        pytest.fail("PYTHON_EXE does not name a Python with the klayout module")
    probe = subprocess.run([python, "-c", "import klayout.db"],
                           capture_output=True, text=True, timeout=60)
    if probe.returncode != 0:
        pytest.fail(f"{python} cannot import klayout.db: {probe.stderr.strip()}")
    return python


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    python = kit_python()
    folder = tmp_path_factory.mktemp("rules_cases")
    drawn = subprocess.run([python, str(DRAW), str(folder)],
                           capture_output=True, text=True, timeout=120)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return python, folder


def measure(cases, name, *top):
    python, folder = cases
    result = subprocess.run([python, str(RULES), str(folder / f"{name}.gds"), *top],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# ------------------------------------------------------------------
# One case each side of every limit
# ------------------------------------------------------------------

PASSING = [
    "lu_b_5_to_19p5",
    "m1_gap_0p23", "m1_width_0p30", "m1_run_0p9",
    "m2_gap_0p25", "m2_width_0p39", "m2_run_0p9",
    "m3_gap_0p25", "m4_gap_0p25", "m5_gap_0p25",
    "m1_wide_gap_0p65", "m1_width_9p9", "m1_run_9p9", "m2_wide_gap_0p65",
    "tm2_gap_5p1", "tm2_run_49", "tm2_inductor",
    "kit_tie_at_5",
]

FAILING = [
    ("lu_b_15_to_25",    "LU.b"),
    ("m1_gap_0p21",      "M1.e"),
    ("m1_width_0p31",    "M1.e"),
    ("m1_run_1p1",       "M1.e"),
    ("m2_gap_0p23",      "M2.e"),
    ("m2_width_0p40",    "M2.e"),
    ("m2_run_1p1",       "M2.e"),
    ("m3_gap_0p23",      "M3.e"),
    ("m4_gap_0p23",      "M4.e"),
    ("m5_gap_0p23",      "M5.e"),
    ("m1_wide_gap_0p55", "M1.f"),
    ("m2_wide_gap_0p55", "M2.f"),
    ("tm2_gap_4p9",      "TM2.bR"),
    ("kit_tie_at_30",    "LU.b"),
]


@pytest.mark.parametrize("name", PASSING)
def test_case_inside_the_limit_passes(cases, name):
    code, output = measure(cases, name)
    assert code == 0, output
    assert output.rstrip().endswith("RULES PASS"), output


@pytest.mark.parametrize("name, rule", FAILING)
def test_case_outside_the_limit_fails_on_its_rule(cases, name, rule):
    code, output = measure(cases, name)
    assert code == 1, output
    assert re.search(rf"\s{re.escape(rule)}\s.*violations 1$", output, re.M), output
    assert re.search(rf"^{re.escape(rule)}  .* at \(.*\) to \(.*\) um$", output, re.M), output
    assert "RULES FAIL  1 violations  0 layers unmeasured" in output


# ------------------------------------------------------------------
# Places and counts in the report
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, line", [
    # every part of the strip counts, so the part beyond 20 um is named
    ("lu_b_15_to_25",
     "LU.b  N+ Activ over 20.000 um from every p+ tie at (21.000, 0.000) to (26.000, 1.000) um"),
    ("m1_gap_0p21",
     "M1.e  space 0.210 um under 0.220 um over a 3.000 um run at (0.934, 0.500) to (4.066, 0.710) um"),
    ("m2_run_1p1",
     "M2.e  space 0.230 um under 0.240 um over a 1.100 um run at (0.931, 0.500) to (2.169, 0.730) um"),
    ("m1_wide_gap_0p55",
     "M1.f  space 0.550 um under 0.600 um over a 10.500 um run at (0.000, 10.500) to (10.500, 11.050) um"),
    ("tm2_gap_4p9",
     "TM2.bR  space 4.900 um under 5.000 um over a 51.000 um run at (0.000, 5.500) to (51.000, 10.400) um"),
])
def test_violation_names_rule_and_place(cases, name, line):
    code, output = measure(cases, name)
    assert code == 1
    assert line in output.splitlines(), output


def test_counts_and_empty_layers_are_reported(cases):
    code, output = measure(cases, "m1_gap_0p23")
    assert code == 0, output
    assert re.search(r"^Metal1\s+8/0\s+shapes\s+2\s+M1\.e\s+wide\s+1\s+pairs\s+1\s+violations 0$",
                     output, re.M), output
    for layer in ("Activ\\s+1/0", "Metal2\\s+10/0", "Metal5\\s+67/0", "TopMetal2\\s+134/0"):
        assert re.search(rf"^{layer}\s+empty$", output, re.M), output


def test_latch_up_counts_areas_and_ties(cases):
    code, output = measure(cases, "lu_b_5_to_19p5")
    assert code == 0, output
    assert re.search(r"LU\.b\s+N\+ areas\s+1\s+ties\s+1\s+violations 0", output), output


# ------------------------------------------------------------------
# Layers with shapes but nothing measured
# ------------------------------------------------------------------

# A layer whose shapes never reach a rule (zero-area shapes, shapes outside the
# top cell, Activ with no N+ in the substrate and no tie) fails, because it is
# what a wrong layer number or a wrong top cell looks like from here.

@pytest.mark.parametrize("name, top, layer", [
    ("activ_in_nwell",     (),         "Activ"),
    ("metal2_degenerate",  (),         "Metal2"),
    ("metal2_outside_top", ("core",),  "Metal2"),
])
def test_layer_with_shapes_but_nothing_measured_fails(cases, name, top, layer):
    code, output = measure(cases, name, *top)
    assert code != 0, output
    assert f"{layer} holds shapes in the GDS but nothing was measured on it" in output
    assert "RULES PASS" not in output


def test_two_top_cells_need_a_name(cases):
    code, output = measure(cases, "metal2_outside_top")
    assert code != 0
    assert "has 2 top cells" in output
    assert "RULES PASS" not in output


# ------------------------------------------------------------------
# Files that cannot be read
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("garbled_text", "is not a GDS stream"),
    ("garbled_cut",  "cannot read GDS"),
    ("no_such_file", "cannot open"),
])
def test_unreadable_file_fails_with_a_message(cases, name, message):
    code, output = measure(cases, name)
    assert code != 0
    assert message in output, output
    assert "RULES PASS" not in output
