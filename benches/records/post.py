# ------------------------------------------------------------------
# post.py   per-run figures of the recorded benches
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bidtrim import figures  # noqa: E402
from bidtrim.figures import FigureError, read_points, series  # noqa: E402

LANES = 8
BITS = 6
COMPLIANCE_DROP = 0.01

# A regulated point below this is the zero state, not a reference to judge by.
REGULATED_FLOOR_UA = 10.0


def lanes(log, tag):
    return np.array(series(read_points(log, tag), LANES, tag))


# ------------------------------------------------------------------
# Start-up against the regulated point
# ------------------------------------------------------------------

def startup(log, folder):
    end = figures.range_end(os.environ.get("SIGNOFF_TEMP"))
    figures.check_reference_temp(series(read_points(log, f"startup_reference_{end}"), 1, "reference")[0], end)
    regulated = lanes(log, f"startup_regulated_{end}")
    settled = lanes(log, "startup_settled")
    peak = lanes(log, "startup_peak")
    if np.any(regulated < REGULATED_FLOOR_UA):
        raise FigureError(f"regulated operating point not found: {regulated.min():.4g} uA on one output")
    return {
        "error_pct": max(figures.error_pct(value, reference) for value, reference in zip(settled, regulated)),
        "final_ua": float(settled.min()),
        "regulated_ua": float(regulated.mean()),
        "peak_ratio": float(np.max(peak / regulated)),
    }


# ------------------------------------------------------------------
# Bit weights from the 64-code trim deck
# ------------------------------------------------------------------

def bit_weights(currents_ua):
    """Step that each bit adds, in mean steps, averaged over the 32 code pairs that differ in that bit alone."""
    currents = np.array(series(dict(enumerate(currents_ua)), figures.CODES, "trim currents"))
    mean_step = (currents[-1] - currents[0]) / (figures.CODES - 1)
    if mean_step <= 0:
        raise FigureError("trim currents: the mean step is not positive")
    codes = np.arange(figures.CODES)
    weights = []
    for bit in range(BITS):
        low = codes[(codes >> bit) & 1 == 0]
        weights.append(float(np.mean(currents[low + (1 << bit)] - currents[low]) / mean_step))
    return mean_step, weights


def trim_codes(log, folder):
    figures.no_transient_op(log)
    currents = series(read_points(log, "trim_point"), figures.CODES, "trim_point")
    mean_step, weights = bit_weights(currents)
    results = {"step_ua": mean_step}
    results.update({f"weight{bit}": weight for bit, weight in enumerate(weights)})
    return results


# ------------------------------------------------------------------
# Output compliance
# ------------------------------------------------------------------

def compliance_voltage(voltage, current, operating_v):
    """Lowest output voltage above the operating point where the current is 1% below its value there."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 3 or voltage.shape != current.shape or np.any(np.diff(voltage) <= 0):
        raise FigureError("compliance sweep: needs rising voltages, one current each")
    if not voltage[0] <= operating_v <= voltage[-1]:
        raise FigureError(f"compliance sweep: operating point {operating_v:.4g} V outside the sweep")
    reference = float(np.interp(operating_v, voltage, current))
    if reference <= 0:
        raise FigureError("compliance sweep: no output current at the operating point")
    floor = (1 - COMPLIANCE_DROP) * reference
    above = np.nonzero((voltage > operating_v) & (current < floor))[0]
    if above.size == 0:
        raise FigureError("compliance sweep: the current never falls 1% below its operating value")
    index = above[0]
    v0, v1 = voltage[index - 1], voltage[index]
    i0, i1 = current[index - 1], current[index]
    return reference, float(v0 + (floor - i0) / (i1 - i0) * (v1 - v0))


def compliance(log, folder):
    operating = lanes(log, "lane_voltage")
    supply = series(read_points(log, "supply_voltage"), 1, "supply_voltage")[0]
    results = {}
    for lane in range(LANES):
        table = Path(folder) / f"sweep{lane}.txt"
        if not table.exists():
            raise FigureError(f"{table} missing")
        try:
            rows = np.loadtxt(table, ndmin=2)
        except ValueError as error:
            raise FigureError(f"{table}: {error}") from None
        if rows.shape[1] != 4:
            raise FigureError(f"{table}: expected source, output voltage, source and current columns")
        voltage, current = rows[:, 1], rows[:, 3] * 1e6
        reference, knee = compliance_voltage(voltage, current, operating[lane])
        results[f"operating_v{lane}"] = operating[lane]
        results[f"current_ua{lane}"] = reference
        results[f"compliance_v{lane}"] = knee
        results[f"headroom_v{lane}"] = supply - knee
    return results


# ------------------------------------------------------------------
# Output hold on a slow supply ramp
# ------------------------------------------------------------------

def hold_edges(path, fall_s, return_s):
    """Supplies at HOLD's edges from the written supply and HOLD of hold_ramp.spice,
    whose supply starts to fall at fall_s and to come back at return_s."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise FigureError(f"{path}: expected columns time, VDD, time, HOLD")
    time, vdd, hold = data[:, 0], data[:, 1], data[:, 3]
    held = hold > vdd / 2
    edges = np.flatnonzero(held[1:] != held[:-1]) + 1
    first = [k for k in edges if time[k] < fall_s and not held[k]]
    later = [k for k in edges if time[k] >= fall_s]
    on_fall = [k for k in later if held[k] and time[k] < return_s]
    off_return = [k for k in later if not held[k] and time[k] >= return_s]
    if not first:
        raise FigureError("HOLD never let go on the way up")
    if not on_fall or not off_return:
        raise FigureError("HOLD did not rise on the fall and let go on the return")
    return {"release_v": float(vdd[first[-1]]), "fall_on_v": float(vdd[on_fall[0]]),
            "return_off_v": float(vdd[off_return[-1]]), "fall_edges": float(len(later))}


def hold_ramp(log, folder):
    figures.no_transient_op(log)

    def one(tag):
        return series(read_points(log, tag), 1, tag)[0]

    results = hold_edges(Path(folder) / "hold_ramp.txt", one("hold_fall_start"), one("hold_return_start"))
    results.update({"plateau_top_v": one("hold_plateau_top"), "settled_ua": one("hold_settled"),
                    "returned_ua": one("hold_returned")})
    return results


BENCHES = {"startup": startup, "trim_codes": trim_codes, "compliance": compliance, "hold_ramp": hold_ramp}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post.py: SIGNOFF_DIR unset")
    log = Path(folder) / "run.log"
    if not log.exists():
        sys.exit(f"post.py: {log} missing")
    try:
        results = BENCHES[sys.argv[1]](log.read_text(errors="replace"), folder)
    except FigureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
    for name, number in results.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
