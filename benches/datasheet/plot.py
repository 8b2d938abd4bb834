# ------------------------------------------------------------------
# plot.py   generates the datasheet curves, doc/datasheet_*.png
# ------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bidtrim import figures  # noqa: E402
from bidtrim.figures import FigureError, read_points, series  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SUPPLIES = (1.08, 1.20, 1.32)
POWERUP_POINTS = [(temp, supply) for temp in (-20, 100) for supply in (1.08, 1.32)]
LANES = 8
TARGET_UA = figures.TARGET_UA
LIMITS_UA = (19.0, 21.0)
DPI = 100
MAX_BYTES = 150_000
SCRIPT = "benches/datasheet/plot.py"
CONFIG = "benches/datasheet/datasheet.toml"

# the same failure lines that benches/macro.py refuses in a command bench's runs
TROUBLE = re.compile(r"(?i)\berror\b|timestep too small|aborted|no convergence|simulation interrupted")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Commit of the runs
# ------------------------------------------------------------------

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout.strip()


def commit():
    text = git("rev-parse", "--short", "HEAD")
    if git("status", "--short", "--untracked-files=no", "cells", "benches", "bidtrim", "layout", "signoff",
           "Makefile"):
        text += " with uncommitted changes"
    return text


def stamp(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stamp.txt").write_text(commit() + "\n")


def stamped(folder):
    path = folder / "stamp.txt"
    if not path.exists():
        raise PlotError(f"{path} missing: make datasheet takes it before the runs")
    text = path.read_text().strip()
    if text != commit():
        raise PlotError(f"the runs were made at {text}, the tree is now at {commit()}")
    return text


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

def run_folder(folder, run, bench, point):
    path = folder / run / "spec" / bench / point
    if not path.is_dir():
        raise PlotError(f"{path} missing: the run was not made")
    return path


def log_text(path):
    """A deck's log, refused on any ngspice failure line."""
    if not path.exists():
        raise PlotError(f"{path} missing")
    text = path.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise PlotError(f"{path}: {trouble[0]}")
    return text


def printed(text, name, where):
    found = [match[2] for match in map(FIGURE.match, text.splitlines()) if match and match[1] == name]
    if len(found) != 1:
        raise PlotError(f"{where}: expected one '{name} = ' line, found {len(found)}")
    try:
        number = float(found[0])
    except ValueError:
        raise PlotError(f"{where}: unparsed {name} {found[0]!r}") from None
    if not math.isfinite(number):
        raise PlotError(f"{where}: {name} is not finite")
    return number


def table(path, columns, rows_at_least):
    """A numeric text table with '#' comments, refused if short, ragged or not finite."""
    if not path.exists():
        raise PlotError(f"{path} missing")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < rows_at_least:
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                        f"{rows_at_least} or more of {columns}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    return data


def run_point(run_deck):
    """Temperature and supply of the header that signoff wrote above a run's cells."""
    text = run_deck.read_text(errors="replace").split(".include cells.spice")[0]
    temp = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    supply = re.findall(r"(?m)^\.param vdd=(\S+)\s*$", text)
    if len(temp) != 1 or len(supply) != 1:
        raise PlotError(f"{run_deck}: no single .temp and vdd parameter")
    return float(temp[0]), float(supply[0])


def code_of(path):
    match = re.match(r"# code (\d+);", path.read_text().splitlines()[0])
    if not match:
        raise PlotError(f"{path}: the first line names no trim code")
    return int(match[1])


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def new_figure(rows=1, height=3.4, shared=False):
    figure, axes = plt.subplots(rows, 1, figsize=(6.0, height), dpi=DPI, sharex=shared, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, path, title, caption, run_commit):
    figure.tight_layout()
    metadata = {"Title": title, "Software": f"{SCRIPT}, matplotlib {matplotlib.__version__}",
                "Description": f"Generated by {SCRIPT} (make datasheet) from runs at commit {run_commit}",
                "Source": caption["runs"]}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return size


def limit_lines(axis):
    for limit in LIMITS_UA:
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.axhline(TARGET_UA, color="grey", linestyle=":", linewidth=0.8)


# ------------------------------------------------------------------
# 1 and 2: trimmed output over temperature and supply (E+S)
# ------------------------------------------------------------------

def temperature_curve(folder):
    figure, (axis, zoom) = new_figure(rows=2, height=4.6, shared=True)
    notes = []
    for corner in CORNERS:
        source = run_folder(folder, "corners", "sweeps", corner) / "temperature.txt"
        data = table(source, 2 + LANES, 3 * 100)
        if sorted(set(np.round(data[:, 1], 3))) != list(SUPPLIES):
            raise PlotError(f"{source}: supplies {sorted(set(data[:, 1]))}, expected {SUPPLIES}")
        temps = np.unique(data[:, 0])
        if temps[0] > -20 or temps[-1] < 100:
            raise PlotError(f"{source}: temperatures {temps[0]} to {temps[-1]} C, expected -20 to 100 C")
        least = np.array([data[data[:, 0] == temp, 2:].min() for temp in temps])
        most = np.array([data[data[:, 0] == temp, 2:].max() for temp in temps])
        code = code_of(source)
        printed_code = printed(log_text(source.parent / "command.log"), "trim_code", source.parent)
        if printed_code != code:
            raise PlotError(f"{source}: code {code}, the bench printed {printed_code:g}")
        colour = COLOURS[corner]
        for panel in (axis, zoom):
            panel.fill_between(temps, least, most, color=colour, alpha=0.35, linewidth=0)
            panel.plot(temps, least, color=colour, linewidth=1, label=f"{corner}, code {code}")
            panel.plot(temps, most, color=colour, linewidth=1)
        error = figures.worst_error_pct(data[:, 2:].ravel())
        notes.append(f"{corner}: code {code}, {least.min():.3f} to {most.max():.3f} uA, "
                     f"worst error {error:.2f} %")
    limit_lines(axis)
    axis.set_ylim(18.8, 21.2)
    axis.set_ylabel("Output (µA)")
    axis.set_title("Trimmed output current against temperature")
    axis.legend(loc="lower left", fontsize=8, ncol=3)
    axis.grid(alpha=0.3)
    zoom.axhline(TARGET_UA, color="grey", linestyle=":", linewidth=0.8)
    zoom.set_xlim(-20, 100)
    zoom.set_xlabel("Temperature (°C)")
    zoom.set_ylabel("Output, enlarged (µA)")
    zoom.grid(alpha=0.3)
    figure.subplots_adjust(hspace=0.1)
    return figure, {
        "title": "Trimmed output current against temperature",
        "runs": f"bench sweeps of {CONFIG}, out folder build/datasheet/corners",
        "source": "E+S",
        "conditions": "production trim at 27 C and 1.20 V with each corner's models, then the eight outputs "
                      "at that code from -20 to 100 C in 1 C steps at 1.08, 1.20 and 1.32 V; each band is "
                      "the least and greatest of the 24 currents; dashed lines are the 19 and 21 uA limits, "
                      "and the lower panel enlarges the same bands",
        "figures": notes,
    }


def supply_curve(folder):
    figure, (axis,) = new_figure()
    notes = []
    for corner in CORNERS:
        source = run_folder(folder, "corners", "sweeps", corner) / "supply.txt"
        data = table(source, 1 + LANES, 30)
        temp, _ = run_point(run_folder(folder, "corners", "sweeps", corner) / "header.spice")
        supply = data[:, 0]
        if supply[0] > 1.0 + 1e-6 or supply[-1] < 1.32 - 1e-6:
            raise PlotError(f"{source}: supply {supply[0]} to {supply[-1]} V, expected 1.00 to 1.32 V")
        least, most = data[:, 1:].min(axis=1), data[:, 1:].max(axis=1)
        colour = COLOURS[corner]
        axis.fill_between(supply, least, most, color=colour, alpha=0.35, linewidth=0)
        axis.plot(supply, (least + most) / 2, color=colour, linewidth=1,
                  label=f"{corner}, {temp:g} °C, code {code_of(source)}")
        inside = (supply >= 1.08 - 1e-6) & (supply <= 1.32 + 1e-6)
        at = {value: data[np.argmin(np.abs(supply - value)), 1:] for value in (1.00, 1.08, 1.32)}
        notes.append(f"{corner} at {temp:g} C: {at[1.00].mean():.3f} uA at 1.00 V, {at[1.08].mean():.3f} uA "
                     f"at 1.08 V, {at[1.32].mean():.3f} uA at 1.32 V, {least[inside].min():.3f} to "
                     f"{most[inside].max():.3f} uA over 1.08 to 1.32 V")
    axis.axvspan(1.08, 1.32, color="grey", alpha=0.1, linewidth=0)
    limit_lines(axis)
    axis.set_xlim(1.00, 1.32)
    axis.set_ylim(18.8, 21.2)
    axis.set_xlabel("Supply VDD (V)")
    axis.set_ylabel("Output current (µA)")
    axis.set_title("Trimmed output current against supply")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    return figure, {
        "title": "Trimmed output current against supply",
        "runs": f"bench sweeps of {CONFIG}, out folder build/datasheet/corners",
        "source": "E+S",
        "conditions": "code from the production trim at 27 C and 1.20 V, then a DC sweep of VDD from the "
                      "corner's supply down to 1.00 V and up to 1.32 V at the corner's temperature, lane "
                      "loads on their own supply at the corner's level; the shaded span is 1.08 to 1.32 V",
        "figures": notes,
    }


# ------------------------------------------------------------------
# 3: trim characteristic (E+S)
# ------------------------------------------------------------------

def trim_curve(folder):
    figure, (axis,) = new_figure()
    notes = []
    for corner in CORNERS:
        where = run_folder(folder, "corners", "trim_curve", corner)
        try:
            currents = series(read_points(log_text(where / "run.log"), "trim_point"), figures.CODES, "trim_point")
            lsb = figures.lsb_pct(currents)
            target_code = figures.code_at_target(currents)
        except FigureError as error:
            raise PlotError(f"{where}: {error}") from None
        temp, supply = run_point(where / "run.sp")
        axis.plot(range(figures.CODES), currents, color=COLOURS[corner], marker=".", markersize=3, linewidth=1,
                  label=f"{corner}, {supply:.2f} V, {temp:g} °C")
        notes.append(f"{corner} at {supply:.2f} V and {temp:g} C: {currents[0]:.2f} uA at code 0, "
                     f"{currents[-1]:.2f} uA at code 63, LSB {lsb:.3f} %, target at code {target_code:.1f}")
    axis.axhline(TARGET_UA, color="black", linestyle="--", linewidth=0.8, label="20 µA target")
    axis.set_xlim(0, figures.CODES - 1)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("ITEST current (µA)")
    axis.set_title("Trim characteristic, ITEST forced to 0.60 V")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    return figure, {
        "title": "Trim characteristic",
        "runs": f"bench trim_curve (deck benches/trim.spice) of {CONFIG}, out folder build/datasheet/corners",
        "source": "E+S",
        "conditions": "ITEST forced to 0.60 V through 100 Ohm, each code from 0 to 63 at the corner's "
                      "supply and temperature, trim pins through 1 kOhm",
        "figures": notes,
    }


# ------------------------------------------------------------------
# 4: power-up transient (E+S)
# ------------------------------------------------------------------

def powerup_curve(folder):
    figure, (current_axis, supply_axis) = new_figure(rows=2, height=4.2, shared=True)
    bench_folder = folder / "powerup" / "spec" / "powerup_wave"
    runs = {}
    for where in sorted(bench_folder.glob("tt_temp_*_vdd_*")):
        runs[run_point(where / "run.sp")] = where
    if sorted(runs) != sorted(POWERUP_POINTS):
        raise PlotError(f"{bench_folder}: runs at {sorted(runs)}, expected {POWERUP_POINTS}")
    notes = []
    styles = {1.08: "-", 1.32: "--"}
    colours = {-20: "tab:blue", 100: "tab:red"}
    for temp, supply in POWERUP_POINTS:
        where = runs[temp, supply]
        text = log_text(where / "run.log")
        peak, final = printed(text, "peak_ua", where), printed(text, "final_ua", where)
        data = table(where / "powerup.txt", 3, 200)
        if data[-1, 0] < 31e-6 * (1 - 1e-6):
            raise PlotError(f"{where}/powerup.txt ends at {data[-1, 0]} s, before 31 us")
        time_us = data[:, 0] * 1e6
        label = f"{supply:.2f} V, {temp:g} °C"
        current_axis.plot(time_us, data[:, 1], color=colours[temp], linestyle=styles[supply], linewidth=1,
                          label=label)
        supply_axis.plot(time_us, data[:, 2], color=colours[temp], linestyle=styles[supply], linewidth=1)
        notes.append(f"{supply:.2f} V, {temp:g} C: peak {peak:.1f} uA at {time_us[np.argmax(data[:, 1])]:.1f} us, "
                     f"{final:.3f} uA at 31 us, peak over final {peak / final:.2f}")
    current_axis.axhline(TARGET_UA, color="grey", linestyle=":", linewidth=0.8)
    current_axis.set_ylabel("IOUT0 (µA)")
    current_axis.set_title("Power-up, 10 µs supply ramp, tt")
    current_axis.legend(loc="upper right", fontsize=8)
    current_axis.grid(alpha=0.3)
    supply_axis.set_ylabel("VDD (V)")
    supply_axis.set_xlabel("Time (µs)")
    supply_axis.set_xlim(0, 31)
    supply_axis.grid(alpha=0.3)
    figure.subplots_adjust(hspace=0.1)
    return figure, {
        "title": "Power-up transient",
        "runs": f"bench powerup_wave of {CONFIG} at tt with --at temp=-20,100 --at vdd=1.08,1.32, "
                "out folder build/datasheet/powerup",
        "source": "E+S",
        "conditions": "code 32, every node at zero, VDD ramped from 1 us to 11 us, lane 0 current through "
                      "its cml_tail load; the overshoot is shown as simulated",
        "figures": notes,
    }


# ------------------------------------------------------------------
# 5: loop gain and phase (E)
# ------------------------------------------------------------------

def loop_curve(folder):
    figure, (gain_axis, phase_axis) = new_figure(rows=2, height=4.4, shared=True)
    notes = []
    for corner in CORNERS:
        where = run_folder(folder, "core_loop", "loop", corner)
        log_text(where / "run.log")
        data = table(where / "loop_gain.txt", 3, 100)
        frequency = data[:, 0]
        ratio = data[:, 1] + 1j * data[:, 2]
        try:
            margin, crossover = figures.phase_margin_deg(frequency, ratio)
        except FigureError as error:
            raise PlotError(f"{where}: {error}") from None
        gain_db = 20 * np.log10(np.abs(ratio))
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        colour = COLOURS[corner]
        gain_axis.semilogx(frequency, gain_db, color=colour, linewidth=1, label=corner)
        phase_axis.semilogx(frequency, phase, color=colour, linewidth=1)
        crossing_phase = margin - 180
        phase_axis.plot([crossover], [crossing_phase], marker="o", color=colour, markersize=4)
        phase_axis.annotate(f"{margin:.1f}°", (crossover, crossing_phase), textcoords="offset points",
                            xytext=(6, -12 - 10 * CORNERS.index(corner)), fontsize=7, color=colour)
        gain_axis.plot([crossover], [0], marker="o", color=colour, markersize=4)
        notes.append(f"{corner}: low-frequency gain {gain_db[0]:.1f} dB, crossover {crossover / 1e3:.1f} kHz, "
                     f"phase margin {margin:.1f} deg")
    gain_axis.axhline(0, color="black", linewidth=0.8)
    phase_axis.axhline(-180, color="black", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    gain_axis.set_title("Bandgap loop gain and phase, extracted core")
    gain_axis.legend(loc="upper right", fontsize=8)
    gain_axis.grid(alpha=0.3)
    phase_axis.set_ylabel("Phase (°)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_ylim(-200, 10)
    phase_axis.set_yticks([-180, -135, -90, -45, 0])
    phase_axis.set_xlim(frequency[0], frequency[-1])
    phase_axis.grid(alpha=0.3)
    figure.subplots_adjust(hspace=0.1)
    return figure, {
        "title": "Loop gain and phase",
        "runs": "bench loop (deck benches/core_loop.spice) of signoff/bandgap.toml, "
                "out folder build/datasheet/core_loop",
        "source": "E",
        "conditions": "extracted core alone, loop broken between AMP_OUT and VG with Tian's probe, VG "
                      "loaded by the trim array schematic at code 32; dots mark the unity crossing",
        "figures": notes,
    }


# ------------------------------------------------------------------
# 6: output noise density (S, with E+S for comparison)
# ------------------------------------------------------------------

def noise_curve(folder):
    figure, (axis,) = new_figure()
    notes = []
    for run, bench, source, style in (("noise_schematic", "noise_schematic", "S", "-"),
                                      ("noise_extracted", "noise_extracted", "E+S", "--")):
        where = run_folder(folder, run, bench, "tt")
        text = log_text(where / "run.log")
        lane, rms = printed(text, "lane_ua", where), printed(text, "rms_ua", where)
        data = table(where / "noise_density.txt", 2, 81)
        frequency, density = data[:, 0], data[:, 1] * 1e12
        if frequency[0] > 1e3 * (1 + 1e-6) or frequency[-1] < 1e7 * (1 - 1e-6):
            raise PlotError(f"{where}/noise_density.txt runs from {frequency[0]} to {frequency[-1]} Hz")
        axis.loglog(frequency, density, color="tab:blue" if source == "S" else "tab:orange", linestyle=style,
                    linewidth=1, label="extracted core (E+S)" if source == "E+S" else "schematic core (S)")
        at = {value: float(np.interp(math.log10(value), np.log10(frequency), density))
              for value in (1e3, 1e4, 1e5, 1e6)}
        notes.append(f"{source}: {at[1e3]:.1f} pA/rtHz at 1 kHz, {at[1e4]:.1f} at 10 kHz, {at[1e5]:.1f} at "
                     f"100 kHz, {at[1e6]:.2f} at 1 MHz; {rms * 1e3:.2f} nA rms from 1 kHz to 10 MHz, "
                     f"{rms / lane * 100:.3f} % of {lane:.3f} uA")
    axis.set_xlim(1e3, 1e7)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise current (pA/√Hz)")
    axis.set_title("Output noise current density, IOUT0, tt")
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    return figure, {
        "title": "Output noise current density",
        "runs": f"bench noise_schematic of {CONFIG} with --schematic (S), and bench noise_extracted (E+S) "
                "for comparison, out folders build/datasheet/noise_schematic and build/datasheet/noise_extracted",
        "source": "S, with E+S dashed",
        "conditions": "tt, 1.20 V, 27 C, code 32, .noise of lane 0's current into its cml_tail load",
        "figures": notes,
    }


CURVES = [("datasheet_temperature.png", temperature_curve), ("datasheet_supply.png", supply_curve),
          ("datasheet_trim.png", trim_curve), ("datasheet_powerup.png", powerup_curve),
          ("datasheet_loop.png", loop_curve), ("datasheet_noise.png", noise_curve)]


def plot(folder, doc):
    run_commit = stamped(folder)
    blocks = []
    for name, curve in CURVES:
        path = doc / name
        figure, caption = curve(folder)
        size = save(figure, path, caption["title"], caption, run_commit)
        lines = [f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({size} bytes)",
                 f"  Title:      {caption['title']}",
                 f"  Source:     {caption['source']}",
                 f"  Runs:       {caption['runs']}",
                 f"  Conditions: {caption['conditions']}",
                 f"  Commit:     {run_commit}"]
        lines += [f"  {note}" for note in caption["figures"]]
        blocks.append("\n".join(lines))
        print(f"wrote {path} ({size} bytes)")
    heading = (f"Generated by {SCRIPT} (make datasheet). Every run is nominal, with no mismatch sample, so "
               "the eight outputs of one run are equal within the solver tolerance.")
    (folder / "captions.txt").write_text(heading + "\n\n" + "\n\n".join(blocks) + "\n")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from the make datasheet runs")
    parser.add_argument("step", choices=["stamp", "plot"])
    parser.add_argument("folder", type=Path, help="folder of the runs, build/datasheet")
    parser.add_argument("doc", type=Path, nargs="?", help="folder of the PNGs")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    try:
        if arguments.step == "stamp":
            stamp(folder)
        else:
            if arguments.doc is None:
                parser.error("plot needs the folder of the PNGs")
            plot(folder, arguments.doc.resolve())
    except PlotError as error:
        sys.exit(f"plot.py: {error}")


if __name__ == "__main__":
    main()
