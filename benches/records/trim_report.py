# ------------------------------------------------------------------
# trim_report.py   production trim over model dies
# ------------------------------------------------------------------

import argparse
import csv
import datetime
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bidtrim.model import BASE_UNITS, BITS, LANES, ModelError, code_units, fit_model, read_block_data  # noqa: E402
from bidtrim.trim import TARGET_UA, Tester, TrimError, trim  # noqa: E402
from model import FIT_TEMPS  # noqa: E402

DIES = 10_000
SEED = 20261225
TEMPS = (-20, 27, 100)
PRODUCTION_TEMP = 27
NOMINAL_CODE = 32
LIMIT_PCT = 5.0
PERCENTILES = (50, 90, 99, 99.9)

# op-amp taps at 26 of the 32 units of R1 and R2
TAP_FRACTION = 26 / 32

# tester's current measurement on ITEST
TESTER_RESOLUTION_UA = 0.01
TESTER_NOISE_UA = 0.01


class ReportError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Recorded sigmas
# ------------------------------------------------------------------

def read_csv(path, columns):
    """Rows of a per-seed record, with every named column as a number."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path} missing: run its record first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ReportError(f"{path} holds no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise ReportError(f"{path}: no column {', '.join(missing)}")
    table = []
    for number, row in enumerate(rows, start=1):
        try:
            values = {column: float(row[column]) for column in columns}
        except (TypeError, ValueError):
            raise ReportError(f"{path}: row {number} is garbled") from None
        if not all(np.isfinite(list(values.values()))):
            raise ReportError(f"{path}: row {number} holds a value that is not finite")
        table.append((row["corner"], values))
    return table


@dataclass(frozen=True)
class Spread:
    """Mismatch sigmas of one corner, each from a 30-seed record."""

    offset_mv: float        # op-amp offset referred to the diode nodes
    gain: float             # untrimmed mean current, less the part that offset explains
    mirror: float           # each output, and ITEST, against the mean of its die
    weights: tuple          # each bit, in LSB
    offset_slope: float     # relative mean current per mV of tap offset, seed by seed
    samples: int


def corner_rows(table, corner, path):
    rows = [values for name, values in table if name == corner]
    if len(rows) < 3:
        raise ReportError(f"{path}: {len(rows)} samples at {corner}, too few for a sigma")
    return rows


def spread(corner, outputs_csv, weights_csv):
    lanes = [f"out{lane}_ua" for lane in range(LANES)]
    outputs = corner_rows(read_csv(outputs_csv, ["mean_ua", "tap_offset_mv"] + lanes), corner, outputs_csv)
    weights = corner_rows(read_csv(weights_csv, [f"weight{bit}" for bit in range(BITS)]), corner, weights_csv)

    # the mean current against the tap offset, seed by seed
    offset = np.array([row["tap_offset_mv"] for row in outputs])
    mean = np.array([row["mean_ua"] for row in outputs])
    slope, intercept = np.polyfit(offset, mean, 1)
    residual = mean - (intercept + slope * offset)

    within = [np.std([row[lane] for lane in lanes], ddof=1) / np.mean([row[lane] for lane in lanes])
              for row in outputs]
    return Spread(offset_mv=float(np.std(offset, ddof=1)) / TAP_FRACTION,
                  gain=float(np.std(residual, ddof=2) / intercept),
                  mirror=float(np.mean(within)),
                  weights=tuple(float(np.std([row[f"weight{bit}"] for row in weights], ddof=1))
                                for bit in range(BITS)),
                  offset_slope=float(slope / intercept),
                  samples=len(outputs))


# ------------------------------------------------------------------
# Model dies
# ------------------------------------------------------------------

@dataclass
class Die:
    """The nominal model with one draw of each mismatch term.

    The offset adds V_OS / R3(T) to the PTAT term, which the trim at 27 C
    scales but cannot flatten, so it tilts the trimmed current over temperature."""

    model: object
    gain: float
    offset_v: float
    weights: tuple
    ratios: np.ndarray
    test_ratio: float

    def reference(self, temp_c, code):
        core = self.model.core
        bias = core.ptat(temp_c) + self.offset_v / core.r3(temp_c) + core.ctat(temp_c)
        return self.gain * bias * code_units(code, self.weights) / BASE_UNITS

    def outputs_ua(self, temp_c, code):
        return self.ratios * self.reference(temp_c, code) * 1e6

    def test_ua(self, code):
        return self.test_ratio * self.reference(PRODUCTION_TEMP, code) * 1e6


def draw(model, spread, count, generator):
    nominal_ratios = np.array(model.ratios, dtype=float)
    dies = []
    for _ in range(count):
        dies.append(Die(model=model,
                        gain=1 + generator.normal(0, spread.gain),
                        offset_v=generator.normal(0, spread.offset_mv) * 1e-3,
                        weights=tuple(weight + generator.normal(0, sigma)
                                      for weight, sigma in zip(model.weights, spread.weights)),
                        ratios=nominal_ratios * (1 + generator.normal(0, spread.mirror, LANES)),
                        test_ratio=nominal_ratios.mean() * (1 + generator.normal(0, spread.mirror))))
    return dies


class ModelTester(Tester):
    """Forced-pin reading of a model die, at the tester's resolution and with its noise."""

    def __init__(self, die, generator):
        self.die = die
        self.generator = generator
        self.code = None

    def write(self, code):
        self.code = int(code)

    def read_ua(self):
        reading = self.die.test_ua(self.code) + self.generator.normal(0, TESTER_NOISE_UA)
        return round(reading / TESTER_RESOLUTION_UA) * TESTER_RESOLUTION_UA


def worst_error_pct(currents):
    return float(np.max(np.abs(np.asarray(currents) - TARGET_UA)) / TARGET_UA * 100)


def trim_dies(dies, generator):
    """Each die's worst output error at each temperature, before and after trim."""
    before = np.empty((len(dies), len(TEMPS)))
    after = np.empty((len(dies), len(TEMPS)))
    codes = np.empty(len(dies), dtype=int)
    for index, die in enumerate(dies):
        result = trim(ModelTester(die, generator))
        codes[index] = result.code
        for column, temp in enumerate(TEMPS):
            before[index, column] = worst_error_pct(die.outputs_ua(temp, NOMINAL_CODE))
            after[index, column] = worst_error_pct(die.outputs_ua(temp, result.code))
    return before, after, codes


def offset_slope(model, temp_c=PRODUCTION_TEMP):
    """The model's relative change of I_B for 1 mV of tap offset, to set beside the seeds' own."""
    core = model.core
    return float(1e-3 / TAP_FRACTION / core.r3(temp_c) / core.bias(temp_c))


# ------------------------------------------------------------------
# Nominal model of each corner from the model bench's block runs
# ------------------------------------------------------------------

def nominal_model(folder):
    folder = Path(folder)
    logs = {name: folder / f"{name}.log" for name in ("resistors", "fit")}
    for path in logs.values():
        if not path.exists():
            raise ReportError(f"{path} missing: the model bench did not run there")
    try:
        return fit_model(read_block_data(logs["resistors"].read_text(), logs["fit"].read_text(), FIT_TEMPS))
    except ModelError as error:
        raise ReportError(f"{folder}: {error}") from None


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def percentile_rows(corner, label, errors):
    rows = []
    for column, temp in enumerate(TEMPS):
        values = errors[:, column]
        rows.append([corner, label, f"{temp} C"] + [f"{np.percentile(values, level):.2f}" for level in PERCENTILES]
                    + [f"{values.max():.2f}", f"{100 * np.mean(values <= LIMIT_PCT):.2f}"])
    return rows


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def histogram(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(9, 3), sharey=True)
    bins = np.linspace(0, 25, 101)
    for axis, (corner, (before, after, _)) in zip(np.atleast_1d(axes), results.items()):
        axis.hist(before.max(axis=1), bins=bins, alpha=0.6, label="untrimmed, code 32")
        axis.hist(after.max(axis=1), bins=bins, alpha=0.8, label="trimmed")
        axis.axvline(LIMIT_PCT, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("worst output error, -20 to 100 C (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel(f"dies of {DIES}", fontsize=8)
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "benches/records/trim_report.py (make trim-report)",
                                           "Description": "Generated from the error model; do not edit."})
    plt.close(figure)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit("trim report: no git commit to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="production trim over model dies")
    parser.add_argument("models", help="signoff out folder of the model bench runs")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--outputs", default="doc/records/outputs_seeds.csv")
    parser.add_argument("--weights", default="doc/records/trim_bit_weights.csv")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--plot", help="histogram PNG to write")
    parser.add_argument("--output", required=True, help="report text to write")
    arguments = parser.parse_args()

    generator = np.random.default_rng(SEED)
    results = {}
    lines = ["record   trim_report", "command  make trim-report", f"commit   {commit()}",
             f"date     {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
             f"models   model bench at each corner, fitted from its own block runs in {arguments.models}",
             f"dies     {arguments.dies} per corner, numpy seed {SEED}",
             f"tester   ITEST read at {TESTER_RESOLUTION_UA * 1000:g} nA resolution with "
             f"{TESTER_NOISE_UA * 1000:g} nA rms noise, 27 C",
             f"sigmas   {arguments.outputs} (make outputs_seeds), {arguments.weights} (make trim_seeds)",
             "errors   worst of the eight outputs against 20 uA, in %; yield against 5%", ""]
    sigma_rows = [["corner", "seeds", "offset mV", "gain %", "mirror %", "slope %/mV", "model %/mV",
                   "bit sigmas LSB"]]
    rows = [["corner", "trim", "temp"] + [f"p{level:g}" for level in PERCENTILES] + ["max", "yield %"]]
    try:
        for corner in arguments.corners.split(","):
            model = nominal_model(Path(arguments.models) / "spec" / "model" / corner)
            corner_spread = spread(corner, ROOT / arguments.outputs, ROOT / arguments.weights)
            before, after, codes = trim_dies(draw(model, corner_spread, arguments.dies, generator), generator)
            results[corner] = (before, after, codes)
            sigma_rows.append([corner, corner_spread.samples, f"{corner_spread.offset_mv:.3f}",
                               f"{100 * corner_spread.gain:.3f}", f"{100 * corner_spread.mirror:.3f}",
                               f"{100 * corner_spread.offset_slope:.3f}",
                               f"{100 * offset_slope(model):.3f}",
                               " ".join(f"{sigma:.4f}" for sigma in corner_spread.weights)])
            rows += percentile_rows(corner, "before", before) + percentile_rows(corner, "after", after)
    except (ReportError, ModelError, TrimError) as error:
        sys.exit(f"trim report: {error}")

    lines += table(sigma_rows) + [""] + table(rows) + [""]
    for corner, (before, after, codes) in results.items():
        passed = np.all(after <= LIMIT_PCT, axis=1)
        lines.append(f"{corner}: codes {codes.min()} to {codes.max()}, {100 * passed.mean():.2f}% of dies within "
                     f"{LIMIT_PCT:g}% at every output and temperature after trim, "
                     f"{100 * np.all(before <= LIMIT_PCT, axis=1).mean():.2f}% before")
    text = "\n".join(lines) + "\n"
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(text, end="")
    if arguments.plot:
        histogram(results, arguments.plot)


if __name__ == "__main__":
    main()
