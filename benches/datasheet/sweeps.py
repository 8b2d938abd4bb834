# ------------------------------------------------------------------
# sweeps.py   trimmed outputs over temperature and supply
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from macro import BenchError, bench, production_trim, run  # noqa: E402

from bidtrim.figures import FigureError, read_points  # noqa: E402

SUPPLIES = (1.08, 1.20, 1.32)
TEMPERATURE_ENDS = (-20, 100)
SUPPLY_ENDS = (1.00, 1.32)
LANES = 8
COLUMNS = 1 + LANES


def netlist(env, code):
    """The macro at a trim code; the high trim pins follow the swept supply."""
    lines = [f"* trimmed outputs at code {code}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", "vdd vdd 0 {vdd}",
             f".include {Path(__file__).resolve().parent.parent}/lanes.spice"]
    for bit in range(6):
        lines.append(f"rtrim{bit} {'vdd' if code >> bit & 1 else '0'} TRIM{bit} 1k")
    return lines


def sweep_lines(start, stop, step, table, what):
    return [f"dc {what} {start} {stop} {step}",
            f"wrdata {table} " + " ".join(f"i(vsense{index})" for index in range(LANES))]


def read_table(folder, name, first, last):
    """Columns of a wrdata table: the swept value, then the eight outputs in uA."""
    path = Path(folder) / name
    if not path.exists():
        raise BenchError(f"{name} missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{name} line {number}: unparsed {line.strip()!r}") from None
        if len(values) != COLUMNS:
            raise BenchError(f"{name} line {number}: {len(values)} columns, expected {COLUMNS}")
        rows.append([values[0]] + [value * 1e6 for value in values[1:]])
    if not rows or abs(rows[0][0] - first) > 1e-6 or abs(rows[-1][0] - last) > 1e-6:
        raise BenchError(f"{name}: the sweep does not run from {first} to {last}")
    return rows


def write_table(folder, name, header, rows):
    text = [f"# {header}"]
    text += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    (Path(folder) / name).write_text("\n".join(text) + "\n")


def main(env):
    folder = env["SIGNOFF_DIR"]
    corner_vdd = float(env["SIGNOFF_VDD"])
    corner_temp = float(env["SIGNOFF_TEMP"])
    code = production_trim(env).code

    # Each supply's temperature sweeps start at hint_temp of lanes.spice, where
    # its hints stand for that supply, and walk outward, so each step follows
    # the solution of the last one (at an end of the range one of the two is a
    # single point). The supply is set as the parameter vdd and the circuit
    # read again, so that the hints and hint_temp follow it: started at 27 C
    # with the hints of another supply, the operating point at fast_hot failed
    # and so did its transient fallback (failure 35).
    lines = netlist(env, code) + [".control", "set wr_singlescale", "option numdgt=7"]
    for supply in SUPPLIES:
        tag = round(supply * 100)
        lines += [f"alterparam vdd={supply}", "reset", f'echo "sweep_start {tag} $&hint_temp"']
        lines += sweep_lines("$&hint_temp", TEMPERATURE_ENDS[0], -1, f"cold_v{tag}.txt", "temp")
        lines += sweep_lines("$&hint_temp", TEMPERATURE_ENDS[1], 1, f"hot_v{tag}.txt", "temp")
    # the supply sweeps start at the corner's own supply and temperature
    lines += [f"alterparam vdd={corner_vdd}", "reset"]
    lines += sweep_lines(corner_vdd, SUPPLY_ENDS[0], -0.01, "supply_low.txt", "vdd")
    lines += sweep_lines(corner_vdd, SUPPLY_ENDS[1], 0.01, "supply_high.txt", "vdd")
    lines += [".endc", ".end"]
    log = run(folder, "sweeps", "\n".join(lines) + "\n")
    try:
        starts = read_points(log, "sweep_start")
    except FigureError as error:
        raise BenchError(f"sweeps: {error}") from None

    # one table each, sorted on the swept value; the start is in both
    rows = []
    for supply in SUPPLIES:
        tag = round(supply * 100)
        if tag not in starts:
            raise BenchError(f"sweeps: no start temperature printed for {supply} V")
        start = starts[tag]
        cold = read_table(folder, f"cold_v{tag}.txt", start, TEMPERATURE_ENDS[0])
        hot = read_table(folder, f"hot_v{tag}.txt", start, TEMPERATURE_ENDS[1])
        rows += [[row[0], supply] + row[1:] for row in sorted(cold[1:] + hot)]
    outputs = " ".join(f"out{index}" for index in range(LANES))
    write_table(folder, "temperature.txt", f"code {code}; temp_c vdd_v {outputs} (uA)", rows)

    low = read_table(folder, "supply_low.txt", corner_vdd, SUPPLY_ENDS[0])
    high = read_table(folder, "supply_high.txt", corner_vdd, SUPPLY_ENDS[1])
    supply_rows = sorted(low[1:] + high)
    write_table(folder, "supply.txt", f"code {code}; temp {corner_temp:g} C; vdd_v {outputs} (uA)",
                supply_rows)

    currents = [current for row in rows for current in row[2:]]
    print(f"trim_code = {code}")
    print(f"least_ua = {min(currents):.4f}")
    print(f"most_ua = {max(currents):.4f}")


if __name__ == "__main__":
    bench(main, "sweeps")
