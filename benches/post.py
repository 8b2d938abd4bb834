# ------------------------------------------------------------------
# post.py   figures of the deck benches from their logs
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bidtrim import figures  # noqa: E402
from bidtrim.figures import FigureError, read_points, series  # noqa: E402

LANES = 8


def lanes(log, tag):
    return series(read_points(log, tag), LANES, tag)


def trim(log):
    figures.no_transient_op(log)
    currents = series(read_points(log, "trim_point"), figures.CODES, "trim_point")
    return {
        "lsb_pct": figures.lsb_pct(currents),
        "dnl_lsb": figures.dnl_lsb(currents),
        "reversals": figures.reversals(currents),
        "code_at_target": figures.code_at_target(currents),
    }


def single(log, tag):
    return series(read_points(log, tag), 1, tag)[0]


def outputs(log):
    currents = lanes(log, "output_point")
    return {
        "spread_pct": figures.spread_pct(currents),
        "mean_ua": sum(currents) / len(currents),
        "tap_offset_mv": single(log, "output_offset"),
        "pair_vds_margin_mv": single(log, "output_pair_margin"),
    }


def line(log):
    return {"shift_pct": figures.shift_pct(lanes(log, "line_low"), lanes(log, "line_least"), lanes(log, "line_most"))}


def startup(log):
    end = figures.range_end(os.environ.get("SIGNOFF_TEMP"))
    figures.check_reference_temp(single(log, f"startup_reference_{end}"), end)
    settled = lanes(log, "startup_settled")
    regulated = lanes(log, f"startup_regulated_{end}")
    return {
        "error_pct": max(figures.error_pct(value, reference) for value, reference in zip(settled, regulated)),
        "final_ua": min(settled),
        "loop_shift_mv": figures.tap_shift_mv(single(log, "startup_inputs_settled"),
                                              single(log, f"startup_inputs_regulated_{end}")),
        "peak_ratio": figures.peak_ratio(lanes(log, "startup_peak"), regulated),
        "hold_top_v": single(log, "startup_hold_top"),
        "hold_end_v": single(log, "startup_hold_end"),
    }


def powerup(log):
    return {"loop_error_mv": abs(single(log, "powerup_inputs_settled"))}


def release(log):
    regulated = single(log, "release_regulated")
    return {"ratio": figures.release_ratio(single(log, "release_point"), regulated), "regulated_ua": regulated,
            "restoring_mv": -single(log, "release_taps"), "fallback_points": figures.transient_ops(log)}


def vg_sweep(log):
    regulated = single(log, "vg_sweep_regulated")
    rows = table(Path(os.environ["SIGNOFF_DIR"]) / "vg_sweep.txt", 4)
    crossings = figures.sweep_crossings(rows[:, 1], rows[:, 3])
    lowest = min(crossings) / regulated if crossings else 0.0
    return {"crossings": len(crossings), "regulated_ua": regulated, "lowest_crossing_ratio": lowest,
            "fallback_points": figures.transient_ops(log)}


def quiescent(log):
    return {"idd_ua": series(read_points(log, "quiescent_idd"), 1, "quiescent_idd")[0]}


def noise(log):
    dc = series(read_points(log, "noise_dc"), 1, "noise_dc")[0]
    rms = series(read_points(log, "noise_rms"), 1, "noise_rms")[0]
    if dc <= 0 or rms < 0:
        raise FigureError(f"noise: output {dc} uA, rms {rms} uA")
    results = {"rms_pct": rms / dc * 100}

    # the summary is in A through the deck's 1 Ohm transimpedance
    summary = figures.read_noise_summary(Path(os.environ["SIGNOFF_DIR"]) / "noise_summary.txt")
    shares = figures.noise_shares(summary)
    if not math.isclose(shares["total"] * 1e6, rms, rel_tol=1e-3):
        raise FigureError(f"noise summary total {shares['total'] * 1e6:.6g} uA, log {rms:.6g} uA")
    for name in (*figures.NOISE_BLOCKS, "sources"):
        results[f"{name}_na"] = shares[name] * 1e9
    return results


def table(path, columns):
    if not path.exists():
        raise FigureError(f"{path} missing")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path}: {error}") from None
    if rows.shape[1] != columns:
        raise FigureError(f"{path}: expected {columns} columns, got {rows.shape[1]}")
    return rows


def loop(log):
    rows = table(Path(os.environ["SIGNOFF_DIR"]) / "loop_gain.txt", 3)
    margin, crossover = figures.phase_margin_deg(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    return {"phase_margin_deg": margin, "crossover_khz": crossover / 1000}


BENCHES = {"trim": trim, "outputs": outputs, "line": line, "startup": startup, "powerup": powerup,
           "release": release,
           "vg_sweep": vg_sweep, "quiescent": quiescent, "noise": noise, "loop": loop}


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
        results = BENCHES[sys.argv[1]](log.read_text(errors="replace"))
    except FigureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
    for name, number in results.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
