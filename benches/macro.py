# ------------------------------------------------------------------
# macro.py   ngspice runs of the whole macro for command benches
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bidtrim.figures import FigureError, read_points, series  # noqa: E402
from bidtrim.trim import Tester, TrimError, trim  # noqa: E402

FORCE_V = 0.60
PRODUCTION_TEMP = 27
PRODUCTION_VDD = 1.20
RUN_SECONDS = 1200


class BenchError(RuntimeError):
    pass


def environment():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = kit / f"{model}.osdi"
        if not path.exists():
            raise BenchError(f"kit model missing: {path}")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text, direct=False):
    """Run one deck in the folder; return its log, or fail on any ngspice error or fallback."""
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out after {RUN_SECONDS} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    trouble = [line for line in output.splitlines()
               if re.search(r"(?i)\berror\b|timestep too small|aborted|no convergence|simulation interrupted",
                            line)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(trouble[:3]) or output[-300:]}")

    # ngspice follows an operating point that direct Newton missed with gmin
    # and source stepping and then a short transient, and reports none of them
    # as an error. The transient stops before the loop has settled, so it fails
    # every run. Gmin and source stepping each ended on a wrong state of the
    # macro in trials (6.4 and 7.5 uA), so a run that asks for direct solutions
    # fails on them as well.
    steps = r"|starting (?:\w+ )?(?:gmin|source) stepping" if direct else ""
    fallback = sorted(set(re.findall(rf"(?im)^note: (transient op started{steps})", output)))
    if fallback:
        raise BenchError(f"{name}: an operating point fell back from direct Newton ({'; '.join(fallback)})")
    return output


def value(log, tag):
    """The number after 'TAG' on its own line of the log, or a failure."""
    found = re.findall(rf"(?m)^{tag}\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"expected one '{tag}' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"unparsed '{tag}' value: {found[0]!r}") from None


def values(log, tag, count):
    """The rows 'TAG INDEX VALUE' 0 .. count-1 of the log in order, or a failure."""
    try:
        return series(read_points(log, tag), count, tag)
    except FigureError as error:
        raise BenchError(str(error)) from None


# Points away from the corner's own are reached by dc sweeps from it, where the
# node hints of the lane deck hold, so each point starts from the one before. An
# op at a far temperature starts from the hints again and can fall back to a
# transient operating point: 30 s at -20 C on tt. At tt the swept outputs met
# separate runs at -20 and 100 C within 0.02%.
TEMP_STEP   = 1
SUPPLY_STEP = 0.01
LANE_DECK   = ROOT / "benches/lanes.spice"


def sweep(levels, start, tag, record, source="temp", step=TEMP_STEP):
    """dc sweeps of the source (or temp) from start down to the lowest of levels
    and up to the highest; record(index, point) gives the lines that echo one point."""
    lines = []
    below = [level for level in levels if level <= start]
    above = [level for level in levels if level > start]
    vector = "temp-sweep" if source == "temp" else "v-sweep"
    for group, direction in ((below, -1), (above, 1)):
        if not group:
            continue
        end = max(group) if direction > 0 else min(group)
        # one extra step, so that a sweep never has a single point
        end = end if end != start else start - step
        lines.append(f"dc {source} {start:g} {end:g} {direction * step:g}")
        for level in group:
            point = abs(level - start) / step
            if abs(point - round(point)) > 1e-6:
                raise BenchError(f"{level:g} does not lie on the {step:g} grid from {start:g}")
            # ngspice gives the last point for an index past the end, so each
            # point echoes its own level for the reader to check
            index = levels.index(level)
            lines += [f'let swept = "{vector}"[{round(point)}]', f"echo {tag}_{source} {index} $&swept"]
            lines += record(index, round(point))
    return lines


def hinted_nodes():
    """The nodes that the lane deck hints, in its order."""
    text = LANE_DECK.read_text()
    nodes = re.findall(r"v\(([^)]+)\)=", text)
    if not nodes:
        raise BenchError(f"no .nodeset hints in {LANE_DECK}")
    return nodes


def macro_netlist(env, temp=None, supply="vdd vdd 0 {vdd}", trim_high="{vdd}", force_test=False, code=32,
                  hints=None):
    """Header, cells and the macro with its trim pins driven and its outputs loaded."""
    lines = [f".include {env['SIGNOFF_HEADER']}"]
    if temp is not None:
        # a second .temp line after the header's wins
        lines.append(f".temp {temp}")
    lines += [f".include {env['SIGNOFF_NETLIST']}", supply, f".include {LANE_DECK}"]

    # a second .nodeset of a node wins, so solved levels can replace the hints
    if hints:
        lines.append(".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in hints.items()))

    # trim pins from static drivers, 1 kOhm source resistance; a pin set to
    # "supply" follows VDD through a 0 V source
    for bit in range(6):
        if not code >> bit & 1:
            lines.append(f"vtrim{bit} drive{bit} 0 0")
        elif trim_high == "supply":
            lines.append(f"vtrim{bit} drive{bit} vdd 0")
        else:
            lines.append(f"vtrim{bit} drive{bit} 0 {trim_high}")
        lines.append(f"rtrim{bit} drive{bit} TRIM{bit} 1k")

    # tester force on ITEST, 100 Ohm of contact and cable
    if force_test:
        lines.append("rforce itest forced 100")
        lines.append(f"vforce forced 0 {FORCE_V}")
    return lines


def checked(log, tag, levels):
    """Fails unless the rows of tag echo exactly the swept levels."""
    swept = values(log, tag, len(levels))
    if not np.allclose(swept, levels):
        raise BenchError(f"{tag} points swept at {swept}, not at {list(levels)}")


def carry(env, name, source, levels, supply, code=32, force_test=False, hints=None):
    """Solved levels of the hinted nodes at each of levels of the source (vdd or
    temp), swept from the corner's own; one dict for each level, in order."""
    nodes = hinted_nodes()
    start = float(env["SIGNOFF_VDD"] if source == "vdd" else env["SIGNOFF_TEMP"])
    step = SUPPLY_STEP if source == "vdd" else TEMP_STEP

    def record(index, point):
        lines = []
        for number, node in enumerate(nodes):
            lines += [f"let level = v({node})[{point}]", f"echo hint{number} {index} $&level"]
        return lines

    lines = [f"* hinted levels swept in {source} at code {code}"]
    lines += macro_netlist(env, supply=f"vdd vdd 0 {supply:g}", trim_high="supply", force_test=force_test,
                           code=code, hints=hints)
    lines += [".control"] + sweep(list(levels), start, "carry", record, source, step) + [".endc", ".end"]
    log = run(env["SIGNOFF_DIR"], name, "\n".join(lines) + "\n", direct=True)
    checked(log, f"carry_{source}", levels)
    table = np.column_stack([values(log, f"hint{number}", len(levels)) for number in range(len(nodes))])
    return [dict(zip(nodes, row)) for row in table]


# A reading at a corner other than tt starts far from the hints of the lane
# deck, which are set at the corner's own temperature and supply: at fast_hot 11
# of 30 mismatch samples fell back to a transient. The tester's point is reached
# from the corner's own by a supply sweep and then a temperature sweep, and
# every reading starts from the levels solved there.
def tester_hints(env):
    """Levels of the hinted nodes at 27 C and 1.20 V with ITEST forced, at code 32."""
    corner_vdd = float(env["SIGNOFF_VDD"])
    at_supply = carry(env, "tester_supply", "vdd", [PRODUCTION_VDD], corner_vdd, force_test=True)[0]
    return carry(env, "tester_temp", "temp", [PRODUCTION_TEMP], PRODUCTION_VDD, force_test=True,
                 hints=at_supply)[0]


class SpiceTester(Tester):
    """Production tester on the simulated die: ITEST forced to 0.60 V at 27 C and 1.20 V."""

    def __init__(self, env, folder):
        self.env = env
        self.folder = Path(folder)
        self.code = None
        self.count = 0
        self.hints = None

    def write(self, code):
        self.code = int(code)

    def read_ua(self):
        if self.code is None:
            raise BenchError("read before any code was written")
        if self.hints is None:
            self.hints = tester_hints(self.env)
        # The hints hold at code 32, where the reading first converges; the pins
        # then step to the code, as the trim deck steps them, because a fresh
        # operating point at a far code fell back to a transient one at slow_cold.
        lines = ["* ITEST reading at code " + str(self.code)]
        lines += macro_netlist(self.env, temp=PRODUCTION_TEMP, supply=f"vdd vdd 0 {PRODUCTION_VDD}",
                               trim_high=str(PRODUCTION_VDD), force_test=True, code=32, hints=self.hints)
        levels = [PRODUCTION_VDD if self.code >> bit & 1 else 0 for bit in range(6)]
        control = [".control", "op"] + [f"alter vtrim{bit} dc = {level:g}" for bit, level in enumerate(levels)]
        control += ["op", "let itest = i(vforce)*1e6", "echo itest_ua $&itest", ".endc", ".end"]

        # Direct Newton missed the reading at slow_cold unless the triode
        # detector's node was hinted low, and missed it at fast_hot when it was.
        # The reading takes the first of the two starts that converges directly;
        # both solve the same circuit, and neither may step or fall back.
        failures = []
        for start in ([".nodeset v(xdut.xbg.xstart_t)=0"], []):
            self.count += 1
            try:
                log = run(self.folder, f"reading{self.count}_code{self.code}",
                          "\n".join(lines + start + control) + "\n", direct=True)
                break
            except BenchError as error:
                failures.append(str(error))
        else:
            raise BenchError("; ".join(failures))
        return value(log, "itest_ua")


def production_trim(env):
    """The production procedure on the simulated die; returns its result."""
    spiceinit(env["SIGNOFF_DIR"])
    return trim(SpiceTester(env, env["SIGNOFF_DIR"]))


def bench(main, name):
    """Run a command bench; any failure exits non-zero with its reason."""
    try:
        main(environment())
    except (BenchError, TrimError) as error:
        sys.exit(f"{name}: {error}")
