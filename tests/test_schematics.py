# ------------------------------------------------------------------
# test_schematics.py   leaf schematics netlist to the expected devices
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
LEAVES = ["banba_core", "error_amp", "startup", "trim_array", "dist_mirror"]

# ------------------------------------------------------------------
# Expected ports and devices
# ------------------------------------------------------------------

PORTS = {
    "banba_core":  "VDD VSS VG VA VB VA_TAP VB_TAP VQ2",
    "error_amp":   "VDD VSS INP INN OUT PULL_N HOLD",
    "startup":     "VDD VSS VG VA PULL_N HOLD",
    "trim_array":  "VDD VSS VG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF",
    "dist_mirror": "VDD VSS IREF HOLD IOUT7 IOUT6 IOUT5 IOUT4 IOUT3 IOUT2 IOUT1 IOUT0 ITEST",
}

DEVICES = {
    "banba_core": {
        "sg13_lv_pmos 96u/10u ng=96":   2,
        "npn13G2 Nx=1":                 36,
        "rppd 2e-6/35e-6":              68,
    },
    "error_amp": {
        "rhigh 0.5e-6/82.5e-6":         1,
        "rppd 1e-6/380e-6":             1,
        "sg13_lv_nmos 40u/4u ng=20":    1,
        "sg13_lv_nmos 2u/4u ng=1":      1,
        "sg13_lv_nmos 20u/10u ng=2":    2,
        "sg13_lv_nmos 1u/0.5u ng=1":    1,
        "sg13_lv_nmos 120u/4u ng=60":   1,
        "sg13_lv_pmos 4.5u/40u ng=2":   2,
        "sg13_lv_pmos 1u/0.5u ng=1":    1,
        "sg13_lv_pmos 54u/4u ng=6":     1,
        "cap_cmim 26.8e-6/26.8e-6":     3,
    },
    "startup": {
        "sg13_lv_pmos 24u/10u ng=24":   1,
        "sg13_lv_pmos 2u/10u ng=2":     1,
        "sg13_lv_pmos 0.3u/200u ng=1":  2,
        "sg13_lv_pmos 0.5u/0.5u ng=1":  1,
        "sg13_lv_pmos 32u/10u ng=32":   1,
        "sg13_lv_pmos 1u/10u ng=1":     1,
        "sg13_lv_pmos 0.3u/2u ng=1":    1,
        "sg13_lv_pmos 1u/0.5u ng=1":    1,
        "sg13_lv_nmos 1u/1u ng=1":      1,
        "sg13_lv_nmos 0.5u/0.5u ng=1":  2,
        "sg13_lv_nmos 1u/4u ng=1":      2,
        "sg13_lv_nmos 3u/4u ng=3":      1,
        "sg13_lv_nmos 1u/0.5u ng=1":    2,
        "rppd 0.5e-6/70e-6":            16,
        "npn13G2 Nx=1":                 2,
        "cap_cmim 10e-6/10e-6":         1,
    },
    "trim_array": {
        "sg13_lv_pmos 96u/10u ng=96":   1,
        "sg13_lv_pmos 192u/1u ng=96":   1,
        "sg13_lv_pmos 1u/10u ng=1":     1,
        "sg13_lv_pmos 2u/10u ng=2":     1,
        "sg13_lv_pmos 4u/10u ng=4":     1,
        "sg13_lv_pmos 8u/10u ng=8":     1,
        "sg13_lv_pmos 16u/10u ng=16":   1,
        "sg13_lv_pmos 32u/10u ng=32":   1,
        "sg13_lv_pmos 2u/1u ng=1":      1,
        "sg13_lv_pmos 4u/1u ng=2":      1,
        "sg13_lv_pmos 8u/1u ng=4":      1,
        "sg13_lv_pmos 16u/1u ng=8":     1,
        "sg13_lv_pmos 32u/1u ng=16":    1,
        "sg13_lv_pmos 64u/1u ng=32":    1,
        "sg13_lv_pmos 0.5u/0.5u ng=1":  6,
        "sg13_lv_nmos 0.5u/0.5u ng=1":  6,
        "cparasitic 50f":               2,
    },
    "dist_mirror": {
        "rppd 1e-6/20e-6":              1,
        "sg13_lv_nmos 16u/8u ng=4":     2,
        "sg13_lv_nmos 64u/2u ng=4":     2,
        "sg13_lv_nmos 4u/8u ng=1":      1,
        "sg13_lv_nmos 4u/0.5u ng=1":    1,
        "sg13_lv_nmos 1u/0.5u ng=1":    1,
        "sg13_lv_nmos 0.5u/0.5u ng=1":  1,
        "sg13_lv_pmos 16u/2u ng=4":     1,
        "sg13_lv_pmos 20u/0.5u ng=4":   1,
        "sg13_lv_pmos 1.2u/2u ng=1":    1,
        "sg13_lv_pmos 5u/0.5u ng=1":    1,
        "sg13_lv_pmos 32u/2u ng=8":     9,
        "sg13_lv_pmos 40u/0.5u ng=8":   9,
        "sg13_lv_pmos 0.3u/100u ng=1":  1,
        "sg13_lv_pmos 1u/0.5u ng=1":    1,
        "cparasitic 50f":               10,
        "cap_cmim 12e-6/12e-6":         1,
    },
}

# end and shared diffusion lengths of the kit's MOS layout (um)
END_UM    = 0.34
SHARED_UM = 0.38

# ------------------------------------------------------------------
# Netlisting and parsing
# ------------------------------------------------------------------


def netlist(leaf, folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert rcfile.is_file(), f"no xschemrc at {rcfile}"

    # xschem writes no netlist where HOME has no .xschem folder
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", "set undo_type memory; set top_is_subckt 1",
         "-o", str(folder), "-N", f"{leaf}.spice", str(CELLS / f"{leaf}.sch")],
        env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    path = folder / f"{leaf}.spice"
    assert run.returncode == 0 and path.is_file(), f"xschem gave no netlist of {leaf}: {run.stderr}"
    return path.read_text()


def devices(text):
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields if "=" not in field]
        found.append((words[0], words[-1], words[1:-1], params))
    return found


def describe(model, params):
    if model.startswith("sg13_lv_"):
        return f"{model} {params['w']}/{params['l']} ng={params['ng']}"
    if model == "npn13G2":
        return f"{model} Nx={params['Nx']}"
    if model == "cparasitic":
        return f"{model} {params['C']}"
    return f"{model} {params['w']}/{params['l']}"


def junctions(width_um, fingers):
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (END_UM + (fingers - 1) / 2 * SHARED_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_UM + (fingers - 1) / 2 * SHARED_UM)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    inner = max(fingers - 2, 0) / 2
    return {
        "ad": finger * SHARED_UM / 2 * fingers,
        "as": finger * (2 * END_UM + inner * SHARED_UM),
        "pd": (finger + SHARED_UM) * fingers,
        "ps": 2 * (finger * (2 + inner) + 2 * END_UM + inner * SHARED_UM),
    }


def number(value, unit):
    assert value.endswith(unit), f"{value} is not in {unit}"
    return float(value[:-len(unit)])


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return {leaf: netlist(leaf, folder) for leaf in LEAVES}

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------


@pytest.mark.parametrize("leaf", LEAVES)
def test_subckt_has_the_ports(leaf, netlists):
    heads = [line.split()[1:] for line in netlists[leaf].splitlines() if line.startswith(".subckt ")]
    assert heads == [[leaf] + PORTS[leaf].split()]


@pytest.mark.parametrize("leaf", LEAVES)
def test_device_counts_and_sizes(leaf, netlists):
    found = Counter(describe(model, params) for _, model, _, params in devices(netlists[leaf]))
    assert found == Counter(DEVICES[leaf])


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_net_is_named(leaf, netlists):
    # an unconnected pin or a stray wire gets one of xschem's own net names
    nets = {net for _, _, pins, _ in devices(netlists[leaf]) for net in pins}
    assert not [net for net in nets if re.fullmatch(r"#?net\d+", net)]


@pytest.mark.parametrize("leaf", LEAVES)
def test_mos_junctions_follow_the_kit_layout(leaf, netlists):
    for name, model, _, params in devices(netlists[leaf]):
        if not model.startswith("sg13_lv_"):
            continue
        expected = junctions(number(params["w"], "u"), int(params["ng"]))
        for key, value in expected.items():
            unit = "p" if key in ("as", "ad") else "u"
            assert math.isclose(number(params[key], unit), value, rel_tol=1e-3), f"{leaf} {name} {key}"


@pytest.mark.parametrize("leaf", LEAVES)
def test_no_multiplier_in_the_netlist(leaf, netlists):
    for name, model, _, params in devices(netlists[leaf]):
        if "m" in params:
            assert params["m"] == "1", f"{leaf} {name}"


def test_no_multiplier_on_any_device():
    for leaf in LEAVES:
        text = (CELLS / f"{leaf}.sch").read_text()
        multipliers = [line.rstrip("}") for line in text.splitlines() if line.startswith("m=")]
        assert multipliers and set(multipliers) == {"m=1"}, leaf
