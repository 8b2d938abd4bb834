# ------------------------------------------------------------------
# test_figures.py   bench measurements on signals with known answers
# ------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal

from bidtrim import figures
from bidtrim.figures import FigureError

STEP = 0.156


def linear_curve(start=15.0, step=STEP):
    return [start + step * code for code in range(64)]


# ------------------------------------------------------------------
# Accuracy, matching, supply
# ------------------------------------------------------------------

@pytest.mark.parametrize("currents", [[19.0, 21.5, 20.0], [21.5, 19.0, 20.0], [20.0, 19.0, 21.5]])
def test_worst_error_picks_the_farthest_in_any_order(currents):
    assert figures.worst_error_pct(currents) == pytest.approx(7.5)


def test_worst_error_counts_low_outputs():
    assert figures.worst_error_pct([18.4, 20.9]) == pytest.approx(8.0)


def test_spread_known_answer():
    # sigma of 19, 20, 21 with n - 1 is exactly 1 uA, mean 20 uA
    assert figures.spread_pct([19.0, 20.0, 21.0]) == pytest.approx(5.0)


def test_spread_needs_two_outputs():
    with pytest.raises(FigureError):
        figures.spread_pct([20.0])


@pytest.mark.parametrize("value, reference, expected", [(20.2, 20.0, 1.0), (19.8, 20.0, 1.0), (10.0, 20.0, 50.0)])
def test_error_pct(value, reference, expected):
    assert figures.error_pct(value, reference) == pytest.approx(expected)


def test_shift_takes_the_larger_side():
    # lane 0 rises 0.2 uA, lane 1 falls 0.3 uA below its 1.08 V value
    shift = figures.shift_pct([20.0, 20.0], [20.0, 19.7], [20.2, 20.1])
    assert shift == pytest.approx(1.5)
    swapped = figures.shift_pct([20.0, 20.0], [19.7, 20.0], [20.1, 20.2])
    assert swapped == pytest.approx(1.5)


def test_shift_refuses_a_reference_outside_the_sweep():
    with pytest.raises(FigureError):
        figures.shift_pct([20.0], [20.1], [20.3])


# ------------------------------------------------------------------
# Op-amp inputs and power-up
# ------------------------------------------------------------------

@pytest.mark.parametrize("settled, regulated", [(0.45, 0.15), (0.15, 0.45), (-0.15, 0.15)])
def test_tap_shift_is_the_distance_from_the_regulated_difference(settled, regulated):
    assert figures.tap_shift_mv(settled, regulated) == pytest.approx(0.3)


def test_tap_shift_of_a_stuck_start_up():
    # a sample with 1.2 mV of offset that ends 40 mV off its regulated point
    assert figures.tap_shift_mv(-38.8, 1.2) == pytest.approx(40.0)


@pytest.mark.parametrize("settled, regulated", [(float("nan"), 0.1), (0.1, "garbled"), (None, 0.1)])
def test_tap_shift_refuses_a_bad_reading(settled, regulated):
    with pytest.raises(FigureError):
        figures.tap_shift_mv(settled, regulated)


def test_sweep_crossings_one_state():
    drive = [-0.3, -0.2, -0.1, 0.1, 0.2]
    current = [2.0, 5.0, 10.0, 20.0, 40.0]
    assert figures.sweep_crossings(drive, current) == [pytest.approx(15.0)]


def test_sweep_crossings_finds_a_second_state():
    drive = [-0.2, 0.1, 0.2, -0.1, -0.2, 0.3]
    current = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    assert len(figures.sweep_crossings(drive, current)) == 3


@pytest.mark.parametrize("drive", [[-0.2, 0.0, -0.1, -0.3], [0.1, 0.2, 0.3, 0.4]])
def test_sweep_crossings_no_change_of_sign(drive):
    assert figures.sweep_crossings(drive, [1.0, 2.0, 3.0, 4.0]) == []


def test_sweep_crossings_through_an_exact_zero():
    assert figures.sweep_crossings([-0.1, 0.0, 0.1], [1.0, 2.0, 3.0]) == [pytest.approx(2.0)]


def test_sweep_crossings_order_of_sign_does_not_matter():
    up = figures.sweep_crossings([-0.1, 0.1, 0.3], [10.0, 20.0, 30.0])
    down = figures.sweep_crossings([0.1, -0.1, -0.3], [10.0, 20.0, 30.0])
    assert up == down == [pytest.approx(15.0)]


@pytest.mark.parametrize("drive, current", [([-0.1, float("nan"), 0.1], [1.0, 2.0, 3.0]),
                                            ([-0.1, 0.1, 0.2], [1.0, 2.0]),
                                            ([-0.1, 0.1], [1.0, 2.0])])
def test_sweep_crossings_refuses_a_bad_sweep(drive, current):
    with pytest.raises(figures.FigureError):
        figures.sweep_crossings(drive, current)


def test_release_ratio_known_answer():
    assert figures.release_ratio(11.0, 20.0) == pytest.approx(0.55)


@pytest.mark.parametrize("release, regulated", [(10.0, 0.0), (0.0, 20.0), (10.0, float("nan"))])
def test_release_ratio_refuses_a_missing_current(release, regulated):
    with pytest.raises(FigureError):
        figures.release_ratio(release, regulated)


def test_peak_ratio_known_answer():
    # lane 1 peaks at 30 uA against its own 20 uA, lane 0 at 1.2 times
    assert figures.peak_ratio([24.0, 30.0], [20.0, 20.0]) == pytest.approx(1.5)


@pytest.mark.parametrize("peaks, regulated", [([22.0, 36.0], [20.0, 18.0]), ([36.0, 22.0], [18.0, 20.0])])
def test_peak_ratio_picks_the_worst_lane_in_any_order(peaks, regulated):
    assert figures.peak_ratio(peaks, regulated) == pytest.approx(2.0)


def test_peak_ratio_uses_each_lane_own_reference():
    # 21 uA is the worst peak but only 1.05 of its lane; 19 uA is 1.9 of its 10 uA
    assert figures.peak_ratio([21.0, 19.0], [20.0, 10.0]) == pytest.approx(1.9)


@pytest.mark.parametrize("peaks, regulated", [
    ([20.0], [20.0, 20.0]),
    ([20.0, 20.0], [20.0, 0.0]),
    ([20.0, -1.0], [20.0, 20.0]),
    ([20.0, float("inf")], [20.0, 20.0]),
    ([], []),
])
def test_peak_ratio_refuses_bad_input(peaks, regulated):
    with pytest.raises(FigureError):
        figures.peak_ratio(peaks, regulated)


# ------------------------------------------------------------------
# Trim characteristic
# ------------------------------------------------------------------

def test_linear_trim():
    curve = linear_curve()
    assert figures.lsb_pct(curve) == pytest.approx(0.78)
    assert figures.dnl_lsb(curve) == pytest.approx(0.0, abs=1e-9)
    assert figures.reversals(curve) == 0
    assert figures.code_at_target(curve) == pytest.approx(5.0 / STEP)


def test_major_carry_step_dnl():
    # the 31 to 32 step is 1.5 nominal steps, every other step is one
    curve = np.array(linear_curve())
    curve[32:] += 0.5 * STEP
    mean_step = (curve[-1] - curve[0]) / 63
    assert figures.dnl_lsb(curve) == pytest.approx(1.5 * STEP / mean_step - 1)
    assert figures.dnl_lsb(curve) > 0.45


@pytest.mark.parametrize("code", [5, 40])
def test_one_reversal_found_anywhere(code):
    curve = np.array(linear_curve())
    curve[code + 1:] -= 1.5 * STEP
    assert figures.reversals(curve) == 1


def test_target_below_range_reads_negative():
    curve = linear_curve(start=20.5)
    assert figures.code_at_target(curve) == pytest.approx(-0.5 / STEP)


def test_target_above_range_reads_beyond_63():
    curve = linear_curve(start=5.0)
    assert figures.code_at_target(curve) == pytest.approx(63 + (20.0 - curve[-1]) / STEP)


def test_trim_curve_needs_64_codes():
    with pytest.raises(FigureError, match="64"):
        figures.lsb_pct(linear_curve()[:63])


def test_trim_curve_with_nan_fails():
    curve = linear_curve()
    curve[7] = math.nan
    with pytest.raises(FigureError):
        figures.dnl_lsb(curve)


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

def two_pole_loop(gain, first_hz, second_hz, frequency):
    numerator = [gain]
    denominator = np.polymul([1 / (2 * np.pi * first_hz), 1], [1 / (2 * np.pi * second_hz), 1])
    _, response = signal.freqs(numerator, denominator, worN=2 * np.pi * frequency)
    return response


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 8, 801)
    ratio = two_pole_loop(1000, 100, 1e5, frequency)
    margin, crossover = figures.phase_margin_deg(frequency, ratio)
    # |T| = 1 where f sqrt(1 + (f/1e5)^2) = 1e5, so f = 78.6 kHz
    exact = math.sqrt((math.sqrt(5) - 1) / 2) * 1e5
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact / 1e5)), abs=0.3)


def test_phase_margin_falls_when_second_pole_moves_in():
    frequency = np.logspace(0, 8, 801)
    wide, _ = figures.phase_margin_deg(frequency, two_pole_loop(1000, 100, 1e6, frequency))
    narrow, _ = figures.phase_margin_deg(frequency, two_pole_loop(1000, 100, 3e4, frequency))
    assert wide > 80 > 60 > narrow


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(FigureError, match="not negative feedback"):
        figures.phase_margin_deg(frequency, -two_pole_loop(1000, 100, 1e5, frequency))


def test_no_crossing_fails():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(FigureError, match="no unity crossing"):
        figures.phase_margin_deg(frequency, two_pole_loop(1000, 100, 1e5, frequency))


# ------------------------------------------------------------------
# Noise of each block
# ------------------------------------------------------------------

# bandgap 3 and 4 nA, trim 2 nA, mirror 4 nA, lane load 2 nA: 7 nA in all
SUMMARY = """\
inoise_total = 1.2e-03
inoise_total_n.xdut.xbg.xamp.xm1.nsg13_lv_nmos_idid = 5.0e-04
onoise_total = 7.0e-09
onoise_total_n.xdut.xbg.xamp.xm1.nsg13_lv_nmos = 2.6e-04
onoise_total_n.xdut.xbg.xamp.xm1.nsg13_lv_nmos_flicker = 0.0e+00
onoise_total_n.xdut.xbg.xamp.xm1.nsg13_lv_nmos_flicker = 3.0e-09
onoise_total_q.xdut.xbg.xcore.xq1[0].qnpn13g2_ic = 4.0e-09
onoise_total_n.xdut.xtrim.xm5.nsg13_lv_pmos_idid = 2.0e-09
onoise_total_n.xdut.xdist.xr_shift.nr1 = 2.1e-04
onoise_total_n.xdut.xdist.xr_shift.nr1_body thermal noise = 4.0e-09
onoise_total_n.xdut.xdist.xr_shift.nr1_end 1 resistance thermal noise = 0.0e+00
onoise_total_n.xlane0.xmtail.nsg13_lv_nmos_idid = 2.0e-09
rms = 7.0e-03
"""


def test_noise_shares_known_answer():
    shares = figures.noise_shares(SUMMARY)
    assert shares["bandgap"] == pytest.approx(5e-9)
    assert shares["trim"] == pytest.approx(2e-9)
    assert shares["dist"] == pytest.approx(4e-9)
    assert shares["sources"] == pytest.approx(7e-9)


def test_noise_shares_follow_the_block():
    swapped = SUMMARY.replace("xdut.xbg.", "xdut.other.").replace("xdut.xdist.", "xdut.xbg.")
    shares = figures.noise_shares(swapped.replace("xdut.other.", "xdut.xdist."))
    assert shares["bandgap"] == pytest.approx(4e-9)
    assert shares["dist"] == pytest.approx(5e-9)


def test_noise_share_doubles_with_its_source():
    # trim 4 nA makes 65 nA squared in all
    doubled = SUMMARY.replace("pmos_idid = 2.0e-09", "pmos_idid = 4.0e-09")
    shares = figures.noise_shares(doubled.replace("onoise_total = 7.0e-09", f"onoise_total = {math.sqrt(65)}e-09"))
    assert shares["trim"] == pytest.approx(4e-9)
    assert shares["bandgap"] == pytest.approx(5e-9)


def test_noise_sources_must_add_up_to_the_total():
    with pytest.raises(FigureError, match="add up"):
        figures.noise_shares(SUMMARY.replace("onoise_total = 7.0e-09", "onoise_total = 8.0e-09"))


@pytest.mark.parametrize("line, words", [
    ("onoise_total_n.xdut.xbg.xm2.nsg13_lv_nmos_idid 1.0e-09", "unparsed"),
    ("onoise_total_n.xdut.xbg.xm2.nsg13_lv_nmos_idid = garbled", "unparsed"),
    ("onoise_total_n.xdut.xbg.xm2.nsg13_lv_nmos_idid = nan", "nan"),
    ("onoise_total_n.xdut.xbg.xm2.nsg13_lv_nmos_idid = -1.0e-09", "-1e-09"),
])
def test_noise_summary_refuses_a_garbled_line(line, words):
    with pytest.raises(FigureError, match=words):
        figures.noise_shares(SUMMARY + line + "\n")


@pytest.mark.parametrize("text, words", [
    (SUMMARY.replace("onoise_total = 7.0e-09\n", ""), "0 onoise_total lines"),
    (SUMMARY.replace("xdut.xtrim.", "xdut.xspare."), "no source lines under xdut.xtrim"),
])
def test_noise_summary_refuses_an_incomplete_summary(text, words):
    with pytest.raises(FigureError, match=words):
        figures.noise_shares(text)


def test_noise_summary_file_must_exist_and_hold_lines(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        figures.read_noise_summary(tmp_path / "noise_summary.txt")
    (tmp_path / "noise_summary.txt").write_text("\n")
    with pytest.raises(FigureError, match="empty"):
        figures.read_noise_summary(tmp_path / "noise_summary.txt")


# ------------------------------------------------------------------
# Reading logs
# ------------------------------------------------------------------

def test_read_points_in_any_order():
    log = "noise\noutput_point 1 20.5\noutput_point 0 19.5\n"
    assert figures.series(figures.read_points(log, "output_point"), 2, "out") == [19.5, 20.5]


@pytest.mark.parametrize("log, words", [
    ("output_point 0 abc\n", "unparsed"),
    ("output_point zero 20\n", "unparsed"),
    ("output_point 0 20\noutput_point 0 21\n", "twice"),
    ("output_point 0 nan\n", "not finite"),
    ("other 0 20\n", "no output_point rows"),
])
def test_read_points_refuses_bad_logs(log, words):
    with pytest.raises(FigureError, match=words):
        figures.read_points(log, "output_point")


def test_series_reports_a_missing_lane():
    with pytest.raises(FigureError, match="missing index 1"):
        figures.series({0: 20.0, 2: 20.0}, 3, "lanes")


def test_transient_op_fallback_fails_the_log():
    log = "trim_point 0 16.6\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(FigureError, match="2 operating point"):
        figures.no_transient_op(log + log)
    figures.no_transient_op("Note: Starting dynamic gmin stepping\ntrim_point 0 16.6\n")


def test_reference_temperature_must_be_the_ends_own():
    figures.check_reference_temp(-20.0, "cold")
    figures.check_reference_temp(100.0, "hot")
    with pytest.raises(FigureError, match="99"):
        figures.check_reference_temp(99.0, "hot")


def test_range_end_names_both_ends():
    assert figures.range_end("-20") == "cold"
    assert figures.range_end("100.0") == "hot"


@pytest.mark.parametrize("text", [None, "", "cold", "27"])
def test_range_end_refuses_other_input(text):
    with pytest.raises(figures.FigureError):
        figures.range_end(text)


def test_transient_ops_counts_each_fallback():
    log = "Note: Transient op started\nNote: Transient op finished successfully\n"
    assert figures.transient_ops(log * 3) == 3
    assert figures.transient_ops("Note: Starting source stepping\nNote: Source stepping completed\n") == 0
