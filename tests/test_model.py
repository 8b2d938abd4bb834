# ------------------------------------------------------------------
# test_model.py   error model on a synthetic core with known terms
# ------------------------------------------------------------------

import math
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest

from bidtrim import model
from bidtrim.model import LoopOffset, ModelError, Resistance

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import model_cases  # noqa: E402
from model_cases import FIT_TEMPS, JUDGED_TEMPS  # noqa: E402

# parameters must come back this close; the agreement limit of the bench is 0.5%
TIGHT = 1e-6
AGREEMENT_PCT = 0.5


def fitted(synthetic):
    data = model.read_block_data(synthetic.resistor_log(), synthetic.fit_log(), FIT_TEMPS)
    return model.fit_model(data)


def worst_error_pct(candidate, truth, code=19):
    errors = []
    for temp in JUDGED_TEMPS:
        predicted = candidate.outputs_ua(temp, code)
        errors += [abs(p - t) / t * 100 for p, t in zip(predicted, truth.outputs_ua(temp, code))]
    return max(errors)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_fit_gives_back_the_synthetic_core():
    truth = model_cases.core()
    result = fitted(truth)
    core = result.core
    assert core.unit.r0 == pytest.approx(truth.unit.r0, rel=TIGHT)
    assert core.unit.tc1 == pytest.approx(truth.unit.tc1, rel=1e-4)
    assert core.unit.tc2 == pytest.approx(truth.unit.tc2, rel=1e-3)
    assert core.r1_units == pytest.approx(32, rel=TIGHT)
    assert core.r3_units == pytest.approx(4, rel=TIGHT)
    assert core.area_ratio == pytest.approx(8.4, rel=TIGHT)
    assert core.log_ratio.slope == pytest.approx(350e-6, rel=1e-4)
    assert result.weights == pytest.approx(truth.weights, rel=TIGHT)
    assert result.ratios == pytest.approx(truth.ratios, rel=TIGHT)

    # V_A(T) at the judged temperatures, none of which was fitted
    for temp in JUDGED_TEMPS:
        assert core.diode(temp) == pytest.approx(truth.diode(temp), abs=1e-7)
    assert worst_error_pct(result, truth) < 1e-4


def test_fit_follows_a_short_r3():
    # three units in R3: the count comes back, and with it a PTAT term a third larger
    truth = model_cases.core(r3_units=3.0)
    result = fitted(truth)
    assert result.core.r3_units == pytest.approx(3, rel=TIGHT)
    assert worst_error_pct(result, truth) < 1e-4
    assert result.tempco_ppm(19) > 5 * fitted(model_cases.core()).tempco_ppm(19)


def test_model_terms_meet_the_core():
    truth = model_cases.core()
    data = model.read_block_data(truth.resistor_log(), truth.fit_log(), FIT_TEMPS)
    worst = model.check_terms(fitted(truth).core, FIT_TEMPS, data.va, data.vb, data.vq2, bound_pct=1e-4)
    assert worst < 1e-4


def test_resistance_known_answer():
    resistance = Resistance(1000.0, 200e-6, 1e-6)
    # 1000 (1 + 200e-6 x 73 + 1e-6 x 73^2) at 100 C
    assert resistance(100) == pytest.approx(1000 * (1 + 0.0146 + 0.005329))
    fit = model.fit_resistance([-20, 0, 27, 60, 100], resistance([-20, 0, 27, 60, 100]))
    assert (fit.r0, fit.tc1, fit.tc2) == pytest.approx((1000.0, 200e-6, 1e-6), rel=1e-6)


def test_log_ratio_of_an_ideal_pair():
    # an exact area ratio of 8 gives ln 8 and no slope
    temps = np.array([-10.0, 20.0, 50.0, 90.0])
    ratio = model.fit_log_ratio(temps, model.thermal_voltage(temps) * math.log(8))
    assert ratio.value0 == pytest.approx(math.log(8), rel=1e-9)
    assert ratio.slope == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("weights", [(1, 2, 4, 8, 16, 32), (1.1, 1.9, 4.2, 7.7, 16.3, 31.5),
                                     (0.9, 2.1, 3.8, 8.3, 15.6, 32.6)])
def test_bit_weights_known_answer(weights):
    currents = [15.0 * model.code_units(code, weights) / 96 for code in range(64)]
    assert model.fit_bit_weights(currents) == pytest.approx(weights, rel=1e-9)


def test_box_tempco_known_answer():
    temps = np.linspace(-20, 100, 13)
    # 50 ppm/C rising, then the same falling: the box does not care which way
    rising = 20 * (1 + 50e-6 * (temps - 27))
    falling = 20 * (1 - 50e-6 * (temps - 27))
    assert model.box_tempco_ppm(temps, rising, 20.0) == pytest.approx(50)
    assert model.box_tempco_ppm(temps, falling, 20.0) == pytest.approx(50)
    # a bow of 12 nA over 120 C against 20 uA is 5 ppm/C
    bow = 20 + 0.012 * ((temps - 40) / 60) ** 2
    assert model.box_tempco_ppm(temps, bow, 20.0) == pytest.approx(0.012 / 20 / 120 * 1e6)


# ------------------------------------------------------------------
# A wrong term moves the prediction past the bound
# ------------------------------------------------------------------

def test_doubled_ptat_is_caught_before_any_prediction():
    truth = model_cases.core(ptat_scale=2.0)
    data = model.read_block_data(truth.resistor_log(), truth.fit_log(), FIT_TEMPS)
    with pytest.raises(ModelError, match="beyond a loop offset"):
        model.fit_model(data)


def test_loop_offset_comes_back():
    # 0.7 mV at 27 C rising 5 uV/C, as the op-amp's offset reaches the core nodes
    truth = model_cases.core(offset=LoopOffset(0.7e-3, 5e-6))
    result = fitted(truth)
    assert (result.core.offset.value0, result.core.offset.slope) == pytest.approx((0.7e-3, 5e-6), rel=1e-6)
    assert worst_error_pct(result, truth) < 1e-4
    data = model.read_block_data(truth.resistor_log(), truth.fit_log(), FIT_TEMPS)
    assert model.check_terms(result.core, FIT_TEMPS, data.va, data.vb, data.vq2, bound_pct=1e-4) < 1e-4


def test_an_offset_with_the_wrong_sign_moves_the_prediction():
    truth = model_cases.core(offset=LoopOffset(2e-3, 0.0))
    wrong = replace(fitted(truth), core=replace(fitted(truth).core, offset=LoopOffset(-2e-3, 0.0)))
    assert worst_error_pct(wrong, truth) > AGREEMENT_PCT


@pytest.mark.parametrize("field, factor", [("r3_units", 2.0), ("r3_units", 0.5), ("r1_units", 2.0)])
def test_a_factor_of_two_in_a_resistor_moves_the_prediction(field, factor):
    truth = model_cases.core()
    wrong = fitted(model_cases.core(**{field: getattr(truth, field) * factor}))
    assert worst_error_pct(wrong, truth) > AGREEMENT_PCT


def test_a_factor_of_two_in_the_area_ratio_moves_the_prediction():
    truth = model_cases.core()
    ratio = model.LogRatio(truth.log_ratio.value0 + math.log(2), truth.log_ratio.slope)
    assert worst_error_pct(fitted(model_cases.core(log_ratio=ratio)), truth) > AGREEMENT_PCT


def test_a_swapped_tc1_moves_the_prediction():
    truth = model_cases.core()
    unit = Resistance(truth.unit.r0, -truth.unit.tc1, truth.unit.tc2)
    assert worst_error_pct(fitted(model_cases.core(unit=unit)), truth) > AGREEMENT_PCT


# ------------------------------------------------------------------
# Bad logs and inputs fail with a clear error
# ------------------------------------------------------------------

def edited(text, prefix, line):
    """The log with its first line that starts with prefix replaced, or dropped if line is empty."""
    lines = text.splitlines()
    index = next(number for number, old in enumerate(lines) if old.startswith(prefix))
    lines[index:index + 1] = [line] if line else []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("which, prefix, line, words", [
    ("fit", "fit_vq2 3 ", "", "fit_vq2: missing index 3"),
    ("fit", "trim_point 17 ", "trim_point 17 0.4.2", "unparsed trim_point"),
    ("fit", "fit_out5 0 ", "fit_out5 0 nan", "fit_out5 0 is not finite"),
    ("fit", "fit_out2 4 ", "fit_out2 4", "unparsed fit_out2"),
    ("fit", "fit_temp 2 ", "fit_temp 2 44", "fit points swept at"),
    ("fit", "trim_temp 0 ", "trim_temp 0 27", "not at a fit temperature"),
    ("resistors", "core_r3_high 1 ", "core_r3_high 1 x", "unparsed core_r3_high"),
    ("resistors", "probe_high 0 ", "probe_high 0 0.05", "does not rise"),
    ("resistors", "unit_low 4 ", "unit_low 3 18.2", "appears twice"),
])
def test_broken_log_fails(which, prefix, line, words):
    synthetic = model_cases.core()
    logs = {"resistors": synthetic.resistor_log(), "fit": synthetic.fit_log()}
    logs[which] = edited(logs[which], prefix, line)
    with pytest.raises(ModelError, match=words):
        model.read_block_data(logs["resistors"], logs["fit"], FIT_TEMPS)


def test_empty_log_fails():
    with pytest.raises(ModelError, match="no fit_temp rows"):
        model.read_block_data(model_cases.core().resistor_log(), "", FIT_TEMPS)


@pytest.mark.parametrize("code", [-1, 64, 31.5, True, "12"])
def test_code_outside_the_trim_range_is_refused(code):
    with pytest.raises(ModelError, match="outside 0 to 63"):
        model.code_units(code, model_cases.WEIGHTS)


def test_too_few_points_for_a_fit():
    with pytest.raises(ModelError, match="needs 4 points"):
        model.fit_diode_voltage([0, 50, 90], [0.7, 0.63, 0.57])
    with pytest.raises(ModelError, match="appears twice"):
        model.fit_resistance([0, 50, 50], [1.0, 1.1, 1.1])
