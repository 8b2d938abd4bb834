# ------------------------------------------------------------------
# summary.py   summaries of the recorded runs
# ------------------------------------------------------------------

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/records/records.toml"
BITS = 6
LANES = 8

FOLDER = re.compile(r"^(?P<corner>[A-Za-z]\w*?)(?:_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+))?_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Run folders and their figures
# ------------------------------------------------------------------

def read_figures(path, names):
    """The named 'name = number' figures of one run's log; each must appear exactly once."""
    if not path.exists():
        raise RecordError(f"{path} missing: the run gave no figures")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise RecordError(f"{path}: {match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{path}: unparsed {match[1]} value {match[2]!r}") from None
            if not math.isfinite(found[match[1]]):
                raise RecordError(f"{path}: {match[1]} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def sample_runs(folder, bench, corners, samples, points=None):
    """Run folders of one bench by corner, operating point and sample; a missing one fails."""
    bench_folder = folder / "spec" / bench
    if not bench_folder.is_dir():
        raise RecordError(f"{bench_folder} missing: the bench did not run")
    runs = {}
    for path in bench_folder.iterdir():
        match = FOLDER.match(path.name)
        if not match:
            continue
        point = None if match["temp"] is None else (float(match["temp"]), float(match["vdd"]))
        runs[match["corner"], point, int(match["sample"])] = path
    expected = [(corner, point, sample) for corner in corners for point in (points or [None])
                for sample in range(1, samples + 1)]
    missing = [key for key in expected if key not in runs]
    if missing:
        corner, point, sample = missing[0]
        raise RecordError(f"{bench}: {len(missing)} runs missing, first {corner} {point or ''} sample {sample}")
    extra = sorted(set(runs) - set(expected), key=str)
    if extra:
        raise RecordError(f"{bench}: unexpected run {runs[extra[0]].name}; the out folder holds another record")
    return {key: runs[key] for key in expected}


def statistics(values):
    array = np.asarray(values, dtype=float)
    sigma = float(array.std(ddof=1)) if array.size > 1 else float("nan")
    return float(array.max()), float(array.mean()), sigma, float(array.min())


def gather(runs, keys, log_name, names, failures):
    """Figures of each run; a run without them is listed in failures with the last line of its log."""
    results = {}
    for key in keys:
        path = runs[key] / log_name
        try:
            results[key] = read_figures(path, names)
        except RecordError as error:
            lines = path.read_text(errors="replace").strip().splitlines() if path.exists() else []
            failures.append(f"{runs[key].parent.name} {runs[key].name}: {lines[-1] if lines else error}")
    return results


def judged(results, count):
    return f"{len(results)} of {count}" if len(results) < count else str(count)


def failure_lines(failures, what):
    if not failures:
        return []
    return ["", f"{what} without a figure, not judged ({len(failures)}):"] + [f"  {line}" for line in failures]


def points_of(text):
    temps, supplies = text.split("/")
    return [(float(temp), float(vdd)) for temp in temps.split(",") for vdd in supplies.split(",")]


# ------------------------------------------------------------------
# Record header and output
# ------------------------------------------------------------------

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def commit():
    text = git("rev-parse", "--short", "HEAD")
    if git("status", "--short", "cells", "benches"):
        text += " with uncommitted changes"
    return text


# What each record's runs read. Files are matched when the stamp is taken, and
# the same list is digested again at the end.
COMMON_FILES = ["build/*.spice", "cells/*.spice", "benches/lanes.spice", "benches/code32.spice",
                "benches/cml_tail.spice", "bidtrim/*.py", "signoff/*.toml", "benches/records/records.toml"]
TARGET_FILES = {
    "crossings": ["benches/startup.spice", "benches/startup_reference.spice", "benches/powerup.spice", "benches/loop.spice", "benches/line.spice",
                  "benches/trim.spice", "benches/outputs.spice", "benches/post.py"],
    "startup_seeds": ["benches/records/startup_*.spice", "benches/startup_reference.spice", "benches/records/post.py"],
    "function_seeds": ["benches/macro.py", "benches/function.py", "benches/trimmed.py"],
    "trim_seeds": ["benches/trim.spice", "benches/records/post.py"],
    "outputs_seeds": ["benches/outputs.spice", "benches/post.py"],
    "release_seeds": ["benches/release.spice", "benches/vg_sweep.spice", "benches/post.py"],
    "hold_seeds": ["benches/records/hold_ramp.spice", "benches/records/post.py"],
    "compliance_sweep": ["benches/records/compliance.spice", "benches/records/post.py"],
}


def design_hash(patterns):
    """Digest of the files that a record's runs read."""
    digest = hashlib.sha256()
    for pattern in patterns:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def stamp(path):
    target = Path(path).stem
    if target not in TARGET_FILES:
        raise RecordError(f"no record named {target}")
    patterns = COMMON_FILES + TARGET_FILES[target]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"started": time.time(), "commit": commit(), "files": patterns,
                                      "design": design_hash(patterns)}) + "\n")


def header(arguments):
    """Record lines from the stamp taken before the runs; a design that changed since fails the record."""
    try:
        started = json.loads(Path(arguments.started).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"no start stamp {arguments.started}: {error}") from None
    if design_hash(started["files"]) != started["design"]:
        raise RecordError("netlists, cells or benches changed while the record ran; run it again")
    return [f"record   {arguments.target}",
            f"command  {arguments.command}",
            f"commit   {started['commit']}",
            f"date     {datetime.datetime.fromtimestamp(started['started'], datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
            f"wall     {(time.time() - started['started']) / 60:.1f} min"]


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def number(value, digits=3):
    return f"{value:.{digits}f}"


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

def row_names():
    """Row name for each row title that the tables print, from the records configuration and its includes."""
    names = {}
    pending = [ROOT / CONFIG]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        included = data.get("include", [])
        pending += [ROOT / path for path in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            names.setdefault(row.get("about", row["name"]), []).append(row["name"])
    return {title: found[0] if len(found) == 1 else title for title, found in names.items()}


def read_table(path):
    if not path.exists():
        raise RecordError(f"{path} missing: signoff did not finish")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise RecordError(f"{path}: not a row table")
    rows = cells[2:]
    if any(len(row) != len(TABLE_HEADER) for row in rows):
        raise RecordError(f"{path}: a row without its {len(TABLE_HEADER)} columns")
    return [dict(zip(TABLE_HEADER, row)) for row in rows]


def crossings(arguments):
    names = row_names()
    folder = Path(arguments.folder)
    rows = [("corner", "row", "figure", "limit", "where", "status")]
    counts = {"met": 0, "missed": 0, "missed stretch": 0, "not measured": 0}
    for corner in arguments.corners.split(","):
        for part in ("nominal", "mismatch"):
            for entry in read_table(folder / corner / part / "spec" / "table.md"):
                status = entry["Status"]
                kind = "met" if status.startswith("met") else "missed" if status.startswith("missed") else "not measured"
                if kind == "missed" and "stretch" in status:
                    kind = "missed stretch"
                counts[kind] += 1
                figure = f"{entry['Worst']} {entry['Unit']}" if entry["Worst"] else "no figure"
                rows.append((corner, names.get(entry["Row"], entry["Row"]), figure, entry["Limit"],
                             entry["Where"], status))
    lines = header(arguments) + [
        f"samples  rows with samples: ngspice seeds 1 to {arguments.seeds}; other rows without mismatch", ""]
    lines += table(rows)
    lines += ["", f"{counts['met']} met, {counts['missed']} missed, {counts['missed stretch']} stretch rows missed, "
                  f"{counts['not measured']} not measured"]
    return lines, counts["not measured"] == 0


# ------------------------------------------------------------------
# Start-up over seeds
# ------------------------------------------------------------------

STARTUP_FIGURES = ["error_pct", "final_ua", "regulated_ua", "peak_ratio"]
STARTUP_LIMIT_PCT = 1.0


def startup_seeds(arguments):
    folder = Path(arguments.folder)
    points = points_of(arguments.points)
    rows = [("event", "corner", "temp C", "vdd V", "samples", "worst error %", "least settled uA",
             "regulated uA", "peak ratio", "miss 1%")]
    total = 0
    failures = []
    samples = range(1, arguments.seeds + 1)
    for event in arguments.events.split(";"):
        part, corners = event.split(":")
        subfolder, bench = part.split("/")
        runs = sample_runs(folder / subfolder, bench, corners.split(","), arguments.seeds, points)
        for corner in corners.split(","):
            for point in points:
                results = list(gather(runs, [(corner, point, sample) for sample in samples], "post.log",
                                      STARTUP_FIGURES, failures).values())
                cells = [bench.removeprefix("startup_"), corner, f"{point[0]:g}", f"{point[1]:g}",
                         judged(results, arguments.seeds)]
                if not results:
                    rows.append(tuple(cells + ["-"] * 5))
                    continue
                errors = [result["error_pct"] for result in results]
                regulated = [result["regulated_ua"] for result in results]
                misses = sum(error > STARTUP_LIMIT_PCT for error in errors)
                total += misses
                rows.append(tuple(cells + [number(max(errors), 4), number(min(result["final_ua"] for result in results)),
                                           f"{min(regulated):.3f} to {max(regulated):.3f}",
                                           number(max(result["peak_ratio"] for result in results), 2), misses]))
    lines = header(arguments) + [f"samples  ngspice seeds 1 to {arguments.seeds}", ""]
    lines += table(rows)
    lines += ["", f"{total} judged samples miss 1% against their own regulated point"]
    lines += failure_lines(failures, "Runs")
    return lines, not failures


# ------------------------------------------------------------------
# Function and trimmed over seeds
# ------------------------------------------------------------------

FUNCTION_LIMIT_PCT = 5.0


def function_seeds(arguments):
    folder = Path(arguments.folder)
    corners = arguments.corners.split(",")
    rows = [("bench", "corner", "samples", "max %", "mean %", "sigma %", "miss 5%")]
    per_seed = [("bench", "corner", "seed", "worst_error_pct")]
    total = 0
    failures = []
    for bench in ("function", "trimmed"):
        runs = sample_runs(folder, bench, corners, arguments.seeds)
        for corner in corners:
            results = gather(runs, [(corner, None, sample) for sample in range(1, arguments.seeds + 1)],
                             "command.log", ["worst_error_pct"], failures)
            errors = {key[2]: result["worst_error_pct"] for key, result in results.items()}
            if not errors:
                rows.append((bench, corner, judged(errors, arguments.seeds), "-", "-", "-", "-"))
                continue
            worst, mean, sigma, _ = statistics(list(errors.values()))
            misses = sum(error > FUNCTION_LIMIT_PCT for error in errors.values())
            total += misses
            rows.append((bench, corner, judged(errors, arguments.seeds), number(worst), number(mean), number(sigma),
                         misses))
            per_seed += [(bench, corner, sample, number(error, 4)) for sample, error in errors.items()]
    lines = header(arguments) + [f"samples  ngspice seeds 1 to {arguments.seeds}", ""]
    lines += table(rows) + ["", f"{total} judged samples miss 5%"]
    lines += failure_lines(failures, "Runs") + [""] + table(per_seed)
    return lines, not failures


def write_seeds(arguments, target, description, columns, rows):
    """A per-seed CSV of a record, with the record's header and what was simulated."""
    path = ROOT / arguments.csv
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by `make {target}` (benches/records/summary.py); do not edit.\n")
        stream.write(f"# {'; '.join(line.split(None, 1)[1] for line in header(arguments)[1:4])}\n")
        stream.write("# Extracted core with the trim array and distribution mirror as schematics (E+S), "
                     f"{description}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow(row[:2] + [f"{value:.6f}" for value in row[2:]])


# ------------------------------------------------------------------
# Trim bit weights over seeds
# ------------------------------------------------------------------

WEIGHT_FIGURES = ["step_ua"] + [f"weight{bit}" for bit in range(BITS)]


def trim_seeds(arguments):
    folder = Path(arguments.folder)
    corners = arguments.corners.split(",")
    runs = sample_runs(folder, "trim_codes", corners, arguments.seeds)
    records = []
    failures = []
    rows = [("corner", "samples", "step uA") + tuple(f"bit {bit} mean / sigma" for bit in range(BITS))]
    for corner in corners:
        found = gather(runs, [(corner, None, sample) for sample in range(1, arguments.seeds + 1)], "post.log",
                       WEIGHT_FIGURES, failures)
        if not found:
            rows.append((corner, judged(found, arguments.seeds)) + ("-",) * (BITS + 1))
            continue
        records += [(corner, key[2], result) for key, result in found.items()]
        results = list(found.values())
        cells = [corner, judged(results, arguments.seeds), number(np.mean([result["step_ua"] for result in results]), 4)]
        for bit in range(BITS):
            _, mean, sigma, _ = statistics([result[f"weight{bit}"] for result in results])
            cells.append(f"{mean:.3f} / {sigma:.4f}")
        rows.append(tuple(cells))

    # a record with failed runs leaves the bit-weight file as it was
    if arguments.csv and not failures:
        write_seeds(arguments, "trim_seeds",
                    f"ngspice seeds 1 to {arguments.seeds}. Weights in mean steps of the same sample, each the "
                    "mean of the 32 code pairs that differ in that bit alone.",
                    ["corner", "seed", "step_ua"] + [f"weight{bit}" for bit in range(BITS)],
                    [[corner, sample, result["step_ua"]] + [result[f"weight{bit}"] for bit in range(BITS)]
                     for corner, sample, result in records])

    lines = header(arguments) + [f"samples  ngspice seeds 1 to {arguments.seeds}",
                                 "weights  in mean steps of each sample; ideal 1, 2, 4, 8, 16, 32", ""]
    lines += table(rows)
    if arguments.csv and not failures:
        lines += ["", f"per-seed weights written to {arguments.csv}"]
    lines += failure_lines(failures, "Runs")
    return lines, not failures


# ------------------------------------------------------------------
# Untrimmed outputs over seeds
# ------------------------------------------------------------------

OUTPUT_FIGURES = ["mean_ua", "tap_offset_mv"]


def output_currents(path):
    """The eight 'output_point LANE uA' lines of one outputs run, in lane order."""
    if not path.exists():
        raise RecordError(f"{path} missing: the run gave no currents")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "output_point":
            try:
                lane, current = int(words[1]), float(words[2])
            except ValueError:
                raise RecordError(f"{path}: unparsed line {line!r}") from None
            if lane in found:
                raise RecordError(f"{path}: lane {lane} printed twice")
            found[lane] = current
    if sorted(found) != list(range(LANES)) or not all(math.isfinite(value) for value in found.values()):
        raise RecordError(f"{path}: expected lanes 0 to {LANES - 1}, found {sorted(found)}")
    return [found[lane] for lane in range(LANES)]


def outputs_seeds(arguments):
    folder = Path(arguments.folder)
    corners = arguments.corners.split(",")
    runs = sample_runs(folder, "outputs", corners, arguments.seeds)
    records = []
    failures = []
    rows = [("corner", "samples", "mean uA", "mean sigma %", "offset sigma mV", "output sigma %")]
    for corner in corners:
        keys = [(corner, None, sample) for sample in range(1, arguments.seeds + 1)]
        found = gather(runs, keys, "post.log", OUTPUT_FIGURES, failures)
        for key in list(found):
            try:
                found[key]["currents"] = output_currents(runs[key] / "run.log")
            except RecordError as error:
                failures.append(f"{runs[key].name}: {error}")
                del found[key]
        if not found:
            rows.append((corner, judged(found, arguments.seeds), "-", "-", "-", "-"))
            continue
        records += [(corner, key[2], result) for key, result in found.items()]
        results = list(found.values())
        _, mean, sigma, _ = statistics([result["mean_ua"] for result in results])
        _, _, offset_sigma, _ = statistics([result["tap_offset_mv"] for result in results])
        within = np.mean([np.std(result["currents"], ddof=1) / np.mean(result["currents"]) for result in results])
        rows.append((corner, judged(results, arguments.seeds), number(mean, 4), number(100 * sigma / mean),
                     number(offset_sigma), number(100 * within)))

    # a record with failed runs leaves the per-seed file as it was
    if arguments.csv and not failures:
        write_seeds(arguments, "outputs_seeds",
                    f"ngspice seeds 1 to {arguments.seeds}, code 32, at each corner's supply and temperature. "
                    "Tap offset is VB_TAP - VA_TAP.",
                    ["corner", "seed", "mean_ua", "tap_offset_mv"] + [f"out{lane}_ua" for lane in range(LANES)],
                    [[corner, sample, result["mean_ua"], result["tap_offset_mv"]] + result["currents"]
                     for corner, sample, result in records])

    lines = header(arguments) + [f"samples  ngspice seeds 1 to {arguments.seeds}, code 32",
                                 "output   sigma/mean of the eight outputs within a sample, mean over samples", ""]
    lines += table(rows)
    if arguments.csv and not failures:
        lines += ["", f"per-seed outputs written to {arguments.csv}"]
    lines += failure_lines(failures, "Runs")
    return lines, not failures


# ------------------------------------------------------------------
# Output compliance
# ------------------------------------------------------------------


def compliance_sweep(arguments):
    folder = Path(arguments.folder)
    names = [f"{figure}{lane}" for lane in range(LANES)
             for figure in ("operating_v", "current_ua", "compliance_v", "headroom_v")]
    rows = [("corner", "lane V", "current uA", "compliance V", "least headroom V", "least margin V")]
    for corner in arguments.corners.split(","):
        results = read_figures(folder / "spec" / "compliance" / corner / "post.log", names)

        def spread(figure, digits=3):
            values = [results[f"{figure}{lane}"] for lane in range(LANES)]
            return f"{min(values):.{digits}f} to {max(values):.{digits}f}"

        margin = min(results[f"compliance_v{lane}"] - results[f"operating_v{lane}"] for lane in range(LANES))
        headroom = min(results[f"headroom_v{lane}"] for lane in range(LANES))
        rows.append((corner, spread("operating_v"), spread("current_ua", 2), spread("compliance_v"),
                     number(headroom), number(margin)))
    lines = header(arguments) + [
        "sweep    one output at a time from 0 V to VDD in 5 mV steps, code 32, no mismatch",
        "knee     lowest voltage above the lane's operating voltage where the current is 1% below its value there",
        ""]
    lines += table(rows)
    return lines, True


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Start-up release and the loop-broken sweep over seeds
# ------------------------------------------------------------------

RELEASE_WINDOW = (0.62, 0.80)
RESTORING_FLOOR_MV = 3.5


def release_seeds(arguments):
    folder = Path(arguments.folder)
    corners = arguments.corners.split(",")
    points = points_of(arguments.points)
    release_runs = sample_runs(folder, "release", corners, arguments.seeds, points)
    sweep_runs = sample_runs(folder, "vg_sweep", corners, arguments.seeds, points)
    rows = [("corner", "temp C", "vdd V", "samples", "release mean", "sigma", "mean -3 sigma", "mean +3 sigma",
             "least restoring mV", "samples with one state")]
    failures = []
    outside = 0
    samples = range(1, arguments.seeds + 1)
    for corner in corners:
        for point in points:
            keys = [(corner, point, sample) for sample in samples]
            release = list(gather(release_runs, keys, "post.log", ["ratio", "restoring_mv"], failures).values())
            sweep = list(gather(sweep_runs, keys, "post.log", ["crossings"], failures).values())
            cells = [corner, f"{point[0]:g}", f"{point[1]:g}", judged(release, arguments.seeds)]
            if len(release) < 2:
                rows.append(tuple(cells + ["-"] * 6))
                continue
            ratio = np.array([result["ratio"] for result in release])
            mean, sigma = float(ratio.mean()), float(ratio.std(ddof=1))
            low, high = mean - 3 * sigma, mean + 3 * sigma
            outside += int(low < RELEASE_WINDOW[0] or high > RELEASE_WINDOW[1])
            single = sum(result["crossings"] == 1 for result in sweep)
            rows.append(tuple(cells + [number(mean), number(sigma, 4), number(low), number(high),
                                       number(min(result["restoring_mv"] for result in release), 3),
                                       f"{single} of {len(sweep)}"]))
    lines = header(arguments) + [f"samples  ngspice seeds 1 to {arguments.seeds}", ""]
    lines += table(rows)
    lines += ["", f"{outside} corner and supply pairs put mean +-3 sigma of the release outside "
                  f"{RELEASE_WINDOW[0]} to {RELEASE_WINDOW[1]}"]
    lines += failure_lines(failures, "Runs")
    return lines, not failures


def hold_seeds(arguments):
    folder = Path(arguments.folder)
    corners = arguments.corners.split(",")
    runs = sample_runs(folder, "hold_ramp", corners, arguments.seeds)
    rows = [("corner", "samples", "highest release V", "mean release V", "highest plateau HOLD V",
             "least settled uA", "fall: HOLD on V", "return: release V", "most edges", "least returned uA")]
    failures = []
    samples = range(1, arguments.seeds + 1)
    names = ["release_v", "plateau_top_v", "settled_ua", "fall_on_v", "return_off_v", "fall_edges",
             "returned_ua"]
    for corner in corners:
        results = list(gather(runs, [(corner, None, sample) for sample in samples], "post.log",
                              names, failures).values())
        cells = [corner, judged(results, arguments.seeds)]
        if not results:
            rows.append(tuple(cells + ["-"] * 8))
            continue

        def values(name):
            return [result[name] for result in results]

        rows.append(tuple(cells + [number(max(values("release_v"))), number(float(np.mean(values("release_v")))),
                                   number(max(values("plateau_top_v"))), number(min(values("settled_ua"))),
                                   f"{number(min(values('fall_on_v')))} to {number(max(values('fall_on_v')))}",
                                   f"{number(min(values('return_off_v')))} to {number(max(values('return_off_v')))}",
                                   str(int(max(values("fall_edges")))), number(min(values("returned_ua")))]))
    lines = header(arguments) + [f"samples  ngspice seeds 1 to {arguments.seeds}", ""]
    lines += table(rows)
    lines += failure_lines(failures, "Runs")
    return lines, not failures


TARGETS = {"crossings": crossings, "startup_seeds": startup_seeds, "function_seeds": function_seeds,
           "trim_seeds": trim_seeds, "outputs_seeds": outputs_seeds,
           "compliance_sweep": compliance_sweep, "release_seeds": release_seeds, "hold_seeds": hold_seeds}


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "stamp":
        try:
            stamp(sys.argv[2])
        except (RecordError, OSError) as error:
            sys.exit(f"stamp: {error}")
        return
    parser = argparse.ArgumentParser(description="summary of one recorded run")
    parser.add_argument("target", choices=TARGETS)
    parser.add_argument("folder", help="signoff out folder of the record")
    parser.add_argument("--command", required=True, help="command line of the record")
    parser.add_argument("--output", required=True, help="summary file")
    parser.add_argument("--started", required=True, help="stamp written before the runs")
    parser.add_argument("--seeds", type=int, default=0)
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--points", default="-20,100/1.08,1.32", help="temperatures/supplies")
    parser.add_argument("--events", default="", help="FOLDER/BENCH:CORNER,...;FOLDER/BENCH:CORNER,...")
    parser.add_argument("--csv", help="per-seed CSV to write, from the project root")
    arguments = parser.parse_args()
    try:
        lines, complete = TARGETS[arguments.target](arguments)
    except (RecordError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"{arguments.target}: {error}")
    text = "\n".join(lines) + "\n"
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(text, end="")
    if not complete:
        sys.exit(f"{arguments.target}: some runs or rows have no figure")


if __name__ == "__main__":
    main()
