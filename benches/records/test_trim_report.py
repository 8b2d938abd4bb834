# ------------------------------------------------------------------
# test_trim_report.py   known answers for the model-die trim report
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim_report  # noqa: E402

LANES = 8
BITS = 6


def outputs_csv(path, offsets, means, lanes=None):
    lines = ["# test record", "corner,seed,mean_ua,tap_offset_mv," + ",".join(f"out{lane}_ua" for lane in range(LANES))]
    for seed, (offset, mean) in enumerate(zip(offsets, means), start=1):
        currents = lanes[seed - 1] if lanes is not None else [mean] * LANES
        lines.append(f"tt,{seed},{mean},{offset}," + ",".join(str(current) for current in currents))
    path.write_text("\n".join(lines) + "\n")


def weights_csv(path, rows):
    lines = ["corner,seed,step_ua," + ",".join(f"weight{bit}" for bit in range(BITS))]
    for seed, weights in enumerate(rows, start=1):
        lines.append(f"tt,{seed},0.156," + ",".join(str(weight) for weight in weights))
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Sigmas from the records
# ------------------------------------------------------------------

def test_offset_explains_the_mean(tmp_path):
    # the mean follows the offset exactly, so no gain sigma is left
    offsets = [-2.0, -1.0, 0.0, 1.0, 2.0]
    means = [20 * (1 + 0.01 * offset) for offset in offsets]
    outputs_csv(tmp_path / "outputs.csv", offsets, means)
    weights_csv(tmp_path / "weights.csv", [[1, 2, 4, 8, 16, 32]] * 3)
    spread = trim_report.spread("tt", tmp_path / "outputs.csv", tmp_path / "weights.csv")
    assert spread.offset_slope == pytest.approx(0.01)
    assert spread.gain == pytest.approx(0, abs=1e-9)
    assert spread.offset_mv == pytest.approx(np.std(offsets, ddof=1) / trim_report.TAP_FRACTION)
    assert spread.weights == pytest.approx([0] * BITS)


def test_gain_and_mirror_sigmas(tmp_path):
    # no offset; the mean alternates by 1%, the outputs of a die by a known sigma
    offsets = [0.5, -0.5, 0.5, -0.5]
    means = [20.2, 19.8, 20.0, 20.0]
    lanes = [[mean * (1 + 0.003 * (-1) ** lane) for lane in range(LANES)] for mean in means]
    outputs_csv(tmp_path / "outputs.csv", offsets, means, lanes)
    weights_csv(tmp_path / "weights.csv", [[1.01, 2, 4, 8, 16, 32], [0.99, 2, 4, 8, 16, 32], [1, 2, 4, 8, 16, 32.1]])
    spread = trim_report.spread("tt", tmp_path / "outputs.csv", tmp_path / "weights.csv")
    expected = np.std(np.array(means) - np.polyval(np.polyfit(offsets, means, 1), offsets), ddof=2)
    assert spread.gain * np.polyfit(offsets, means, 1)[1] == pytest.approx(expected)
    assert spread.mirror == pytest.approx(0.003 * np.sqrt(LANES / (LANES - 1)), rel=1e-3)
    assert spread.weights[0] == pytest.approx(0.01)
    assert spread.weights[5] == pytest.approx(np.std([32, 32, 32.1], ddof=1))


def test_missing_record_fails(tmp_path):
    weights_csv(tmp_path / "weights.csv", [[1, 2, 4, 8, 16, 32]] * 3)
    with pytest.raises(trim_report.ReportError, match="missing"):
        trim_report.spread("tt", tmp_path / "outputs.csv", tmp_path / "weights.csv")


@pytest.mark.parametrize("bad", ["x", "nan", ""])
def test_garbled_record_fails(tmp_path, bad):
    outputs_csv(tmp_path / "outputs.csv", [0.0, 1.0, 2.0], [20.0, 20.1, 20.2])
    text = (tmp_path / "outputs.csv").read_text().replace("20.1,1.0", f"{bad},1.0")
    (tmp_path / "outputs.csv").write_text(text)
    weights_csv(tmp_path / "weights.csv", [[1, 2, 4, 8, 16, 32]] * 3)
    with pytest.raises(trim_report.ReportError):
        trim_report.spread("tt", tmp_path / "outputs.csv", tmp_path / "weights.csv")


def test_other_corner_has_too_few_samples(tmp_path):
    outputs_csv(tmp_path / "outputs.csv", [0.0, 1.0, 2.0], [20.0, 20.1, 20.2])
    weights_csv(tmp_path / "weights.csv", [[1, 2, 4, 8, 16, 32]] * 3)
    with pytest.raises(trim_report.ReportError, match="fast_hot"):
        trim_report.spread("fast_hot", tmp_path / "outputs.csv", tmp_path / "weights.csv")


# ------------------------------------------------------------------
# Tester and errors
# ------------------------------------------------------------------

class FixedDie:
    def test_ua(self, code):
        return 15 + 0.156 * code


def test_tester_reads_at_its_resolution():
    tester = trim_report.ModelTester(FixedDie(), np.random.default_rng(1))
    tester.write(32)
    readings = [tester.read_ua() for _ in range(200)]
    steps = np.array(readings) / trim_report.TESTER_RESOLUTION_UA
    assert np.allclose(steps, np.round(steps))
    assert np.mean(readings) == pytest.approx(15 + 0.156 * 32, abs=0.003)
    assert 0.5 * trim_report.TESTER_NOISE_UA < np.std(readings) < 2 * trim_report.TESTER_NOISE_UA


@pytest.mark.parametrize("currents", [[19.0, 20.5, 20.0], [20.5, 19.0, 20.0]])
def test_worst_error_in_both_orders(currents):
    assert trim_report.worst_error_pct(currents) == pytest.approx(5.0)
