# ------------------------------------------------------------------
# test_records.py   known answers for the record measurements
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import post  # noqa: E402
import summary  # noqa: E402
from bidtrim.figures import FigureError  # noqa: E402


def curve(weights, step=0.16, offset=15.0):
    codes = np.arange(64)
    return [offset + step * sum(weight * (code >> bit & 1) for bit, weight in enumerate(weights)) for code in codes]


# ------------------------------------------------------------------
# Bit weights
# ------------------------------------------------------------------

def test_ideal_weights():
    step, weights = post.bit_weights(curve([1, 2, 4, 8, 16, 32]))
    assert step == pytest.approx(0.16)
    assert weights == pytest.approx([1, 2, 4, 8, 16, 32])


def test_weights_in_mean_steps():
    # MSB 10% heavy: the mean step grows by 3.2/63 and every weight is scaled down by it
    raw = [1, 2, 4, 8, 16, 35.2]
    step, weights = post.bit_weights(curve(raw))
    mean = sum(raw) / 63
    assert step == pytest.approx(0.16 * mean)
    assert weights == pytest.approx([weight / mean for weight in raw])


def test_swapped_bits_are_seen():
    _, weights = post.bit_weights(curve([2, 1, 4, 8, 16, 32]))
    assert weights[0] == pytest.approx(2)
    assert weights[1] == pytest.approx(1)


def test_falling_curve_fails():
    with pytest.raises(FigureError):
        post.bit_weights(curve([1, 2, 4, 8, 16, 32], step=-0.16))


def test_short_curve_fails():
    with pytest.raises(FigureError):
        post.bit_weights(curve([1, 2, 4, 8, 16, 32])[:63])


# ------------------------------------------------------------------
# Compliance knee
# ------------------------------------------------------------------

def knee_curve(knee_v, top_v=1.2):
    voltage = np.linspace(0, top_v, 241)
    current = np.where(voltage < knee_v, 20.0, 20.0 - 40.0 * (voltage - knee_v))
    return voltage, current


def test_knee_found():
    voltage, current = knee_curve(0.9)
    reference, knee = post.compliance_voltage(voltage, current, 0.45)
    assert reference == pytest.approx(20.0)
    assert knee == pytest.approx(0.905, abs=1e-6)


def test_knee_ignores_points_below_the_operating_voltage():
    voltage, current = knee_curve(0.9)
    current = np.where(voltage < 0.2, 19.0, current)
    assert post.compliance_voltage(voltage, current, 0.45)[1] == pytest.approx(0.905, abs=1e-6)


def test_no_knee_fails():
    voltage = np.linspace(0, 1.2, 241)
    with pytest.raises(FigureError):
        post.compliance_voltage(voltage, np.full_like(voltage, 20.0), 0.45)


def test_operating_point_outside_sweep_fails():
    voltage, current = knee_curve(0.9)
    with pytest.raises(FigureError):
        post.compliance_voltage(voltage, current, 1.3)


# ------------------------------------------------------------------
# Start-up figures
# ------------------------------------------------------------------

def startup_log(settled, regulated=20.0, peak=30.0, cold_at=-20):
    lines = [f"startup_reference_cold 0 {cold_at}", "startup_reference_hot 0 100"]
    for lane in range(8):
        lines += [f"startup_regulated_cold {lane} {regulated}", f"startup_regulated_hot {lane} 99.0",
                  f"startup_settled {lane} {settled[lane]}",
                  f"startup_peak {lane} {peak}"]
    return "\n".join(lines)


@pytest.fixture(autouse=True)
def cold_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")


def test_startup_worst_lane_and_peak():
    settled = [20.0] * 8
    settled[5] = 19.7
    results = post.startup(startup_log(settled), ".")
    assert results["error_pct"] == pytest.approx(1.5)
    assert results["final_ua"] == pytest.approx(19.7)
    assert results["peak_ratio"] == pytest.approx(1.5)


def test_startup_zero_state_reference_fails():
    with pytest.raises(FigureError):
        post.startup(startup_log([0.01] * 8, regulated=0.01), ".")


def test_startup_reference_at_another_temperature_fails():
    with pytest.raises(FigureError, match="-19"):
        post.startup(startup_log([20.0] * 8, cold_at=-19), ".")


def test_startup_missing_reference_temperature_fails():
    log = "\n".join(line for line in startup_log([20.0] * 8).splitlines()
                    if not line.startswith("startup_reference_cold"))
    with pytest.raises(FigureError):
        post.startup(log, ".")


def test_startup_missing_lane_fails():
    log = "\n".join(line for line in startup_log([20.0] * 8).splitlines() if line != "startup_peak 3 30.0")
    with pytest.raises(FigureError):
        post.startup(log, ".")


# ------------------------------------------------------------------
# Reading run logs
# ------------------------------------------------------------------

def test_figures_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("error_pct = 0.25\nfinal_ua = 19.9\n")
    assert summary.read_figures(log, ["error_pct", "final_ua"]) == {"error_pct": 0.25, "final_ua": 19.9}


@pytest.mark.parametrize("text", ["error_pct = 0.25\n", "error_pct = 0.25\nfinal_ua = nan\n",
                                  "error_pct = 0.25\nfinal_ua = 19.9x\n",
                                  "error_pct = 0.25\nfinal_ua = 19.9\nfinal_ua = 19.9\n"])
def test_garbled_figures_fail(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(summary.RecordError):
        summary.read_figures(log, ["error_pct", "final_ua"])


def test_output_currents_in_lane_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"output_point {lane} {20 + lane / 10}\n" for lane in (7, 6, 5, 4, 3, 2, 1, 0)))
    assert summary.output_currents(log) == pytest.approx([20 + lane / 10 for lane in range(8)])


@pytest.mark.parametrize("lanes, extra", [(range(7), ""), (range(8), "output_point 3 19.0\n"),
                                          (range(8), "output_point 8x 19.0\n"),
                                          (range(8), "output_point 8 nan\n")])
def test_garbled_output_currents_fail(tmp_path, lanes, extra):
    log = tmp_path / "run.log"
    log.write_text("".join(f"output_point {lane} 20.0\n" for lane in lanes) + extra)
    with pytest.raises(summary.RecordError):
        summary.output_currents(log)


def test_missing_run_fails(tmp_path):
    for sample in (1, 3):
        (tmp_path / "spec" / "trim_codes" / f"tt_sample_{sample}").mkdir(parents=True)
    with pytest.raises(summary.RecordError, match="sample 2"):
        summary.sample_runs(tmp_path, "trim_codes", ["tt"], 3)


def test_runs_found_by_point(tmp_path):
    for temp in ("-20.0", "100.0"):
        for sample in (1, 2):
            (tmp_path / "spec" / "startup_1us" / f"tt_temp_{temp}_vdd_1.08_sample_{sample}").mkdir(parents=True)
    runs = summary.sample_runs(tmp_path, "startup_1us", ["tt"], 2, [(-20, 1.08), (100, 1.08)])
    assert runs["tt", (100.0, 1.08), 2].name == "tt_temp_100.0_vdd_1.08_sample_2"


def test_startup_takes_the_run_end(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    results = post.startup(startup_log([20.0] * 8), ".")
    assert results["regulated_ua"] == pytest.approx(99.0)


def test_startup_other_temperature_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(FigureError):
        post.startup(startup_log([20.0] * 8), ".")


# ------------------------------------------------------------------
# Output hold on a slow ramp, release over seeds
# ------------------------------------------------------------------

HOLD_LOG = ("hold_fall_start 0 3.01e-04\nhold_return_start 0 8.01e-04\nhold_plateau_top 0 2e-07\n"
            "hold_settled 0 18.5\nhold_returned 0 18.4\n")


def hold_file(folder, edges):
    """Supply ramp of hold_ramp.spice with HOLD high between the given pairs of times (us)."""
    time = np.arange(0.0, 1301.0, 1.0) * 1e-6
    vdd = np.interp(time * 1e6, [0, 1, 201, 301, 701, 801, 1201, 1301], [0, 0, 1.08, 1.08, 0.7, 0.7, 1.08, 1.08])
    held = np.zeros_like(time, dtype=bool)
    for start, stop in edges:
        held |= (time * 1e6 >= start) & (time * 1e6 < stop)
    hold = np.where(held, vdd, 0.0)
    np.savetxt(Path(folder) / "hold_ramp.txt", np.column_stack([time, vdd, time, hold]))


def test_hold_ramp_figures(tmp_path):
    hold_file(tmp_path, [(20, 170), (500, 1000)])
    results = post.hold_ramp(HOLD_LOG, tmp_path)
    assert results["release_v"] == pytest.approx(0.913, abs=0.01)
    assert results["fall_on_v"] == pytest.approx(0.891, abs=0.01)
    assert results["return_off_v"] == pytest.approx(0.89, abs=0.01)
    assert results["fall_edges"] == 2
    assert results["plateau_top_v"] == pytest.approx(2e-07)
    assert results["returned_ua"] == pytest.approx(18.4)


def test_hold_ramp_counts_chatter(tmp_path):
    hold_file(tmp_path, [(20, 170), (500, 520), (540, 560), (580, 1000)])
    assert post.hold_ramp(HOLD_LOG, tmp_path)["fall_edges"] == 6


@pytest.mark.parametrize("edges", [[(20, 170)], [(20, 1301)], [(0, 0), (500, 1000)]])
def test_hold_ramp_refuses_missing_edges(tmp_path, edges):
    hold_file(tmp_path, edges)
    with pytest.raises(FigureError):
        post.hold_ramp(HOLD_LOG, tmp_path)


@pytest.mark.parametrize("log", [HOLD_LOG.replace("hold_settled 0 18.5\n", ""),
                                 HOLD_LOG.replace("18.5", "18.x"),
                                 HOLD_LOG + "Note: Transient op started\n"])
def test_hold_ramp_refuses_a_bad_log(tmp_path, log):
    hold_file(tmp_path, [(20, 170), (500, 1000)])
    with pytest.raises(FigureError):
        post.hold_ramp(log, tmp_path)


def test_hold_ramp_refuses_a_missing_file(tmp_path):
    with pytest.raises(FigureError):
        post.hold_ramp(HOLD_LOG, tmp_path)


def release_tree(folder, ratios, restoring, crossings):
    for sample, (ratio, restore, count) in enumerate(zip(ratios, restoring, crossings), start=1):
        for bench, text in (("release", f"ratio = {ratio}\nrestoring_mv = {restore}\n"),
                            ("vg_sweep", f"crossings = {count}\n")):
            run = folder / "spec" / bench / f"slow_cold_temp_-20_vdd_1.08_sample_{sample}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(text)


def release_arguments(folder, seeds):
    return type("Arguments", (), {"folder": str(folder), "corners": "slow_cold", "points": "-20/1.08",
                                  "seeds": seeds})()


@pytest.mark.parametrize("restoring", [[20.0, 5.0, 30.0], [5.0, 30.0, 20.0]])
def test_release_seeds_statistics(tmp_path, monkeypatch, restoring):
    monkeypatch.setattr(summary, "header", lambda arguments: [])
    release_tree(tmp_path, [0.70, 0.72, 0.74], restoring, [1, 1, 2])
    lines, complete = summary.release_seeds(release_arguments(tmp_path, 3))
    row = next(line for line in lines if line.startswith("slow_cold"))
    assert complete
    assert "0.720" in row and "0.0200" in row and "0.660" in row and "0.780" in row
    assert "5.000" in row and "2 of 3" in row
    assert lines[-1].startswith("0 corner")


def test_release_seeds_window_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(summary, "header", lambda arguments: [])
    release_tree(tmp_path, [0.60, 0.72, 0.84], [20.0] * 3, [1] * 3)
    lines, _ = summary.release_seeds(release_arguments(tmp_path, 3))
    assert lines[-1].startswith("1 corner")


def test_release_seeds_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(summary, "header", lambda arguments: [])
    release_tree(tmp_path, [0.70, 0.72], [20.0] * 2, [1] * 2)
    with pytest.raises(summary.RecordError):
        summary.release_seeds(release_arguments(tmp_path, 3))


def test_hold_seeds_table(tmp_path, monkeypatch):
    monkeypatch.setattr(summary, "header", lambda arguments: [])
    for sample, edges in enumerate([2, 2, 6], start=1):
        run = tmp_path / "spec" / "hold_ramp" / f"slow_cold_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(
            f"release_v = 0.9{sample}\nplateau_top_v = 1e-06\nsettled_ua = 18.{sample}\nfall_on_v = 0.91\n"
            f"return_off_v = 0.9{sample}\nfall_edges = {edges}\nreturned_ua = 18.0\n")
    arguments = type("Arguments", (), {"folder": str(tmp_path), "corners": "slow_cold", "seeds": 3})()
    lines, complete = summary.hold_seeds(arguments)
    row = next(line for line in lines if line.startswith("slow_cold"))
    assert complete
    assert "0.930" in row and "0.920" in row and "18.100" in row and "0.910 to 0.930" in row
    assert row.split()[-2] == "6"


def test_hold_ramp_takes_the_deck_times(tmp_path):
    hold_file(tmp_path, [(20, 170), (500, 1000)])
    moved = HOLD_LOG.replace("hold_return_start 0 8.01e-04", "hold_return_start 0 1.1e-03")
    with pytest.raises(FigureError):
        post.hold_ramp(moved, tmp_path)
