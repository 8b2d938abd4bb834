# ------------------------------------------------------------------
# trimmed.py   trimmed outputs over temperature and supply
# ------------------------------------------------------------------

import numpy as np

from macro import bench, carry, checked, macro_netlist, production_trim, run, sweep, values
from bidtrim.figures import worst_error_pct

TEMPS    = (-20, 27, 100)
SUPPLIES = (1.08, 1.20, 1.32)
LANES    = 8


def outputs(index, point):
    lines = []
    for lane in range(LANES):
        lines += [f"let current = i(vsense{lane})[{point}]*1e6", f"echo out{lane} {index} $&current"]
    return lines


def main(env):
    result = production_trim(env)
    start = float(env["SIGNOFF_TEMP"])

    # A direct op at the corner's temperature and another supply missed at tt
    # (27 C, 1.08 V), so each supply is first reached by a supply sweep from the
    # corner's own. Its solved levels then replace the lane deck's hints for the
    # temperature sweeps at that supply.
    hints = carry(env, "supplies", "vdd", SUPPLIES, float(env["SIGNOFF_VDD"]), code=result.code)

    errors = {}
    for supply, levels in zip(SUPPLIES, hints):
        lines = [f"* trimmed outputs at code {result.code}, {supply} V"]
        lines += macro_netlist(env, supply=f"vdd vdd 0 {supply}", trim_high="supply", code=result.code,
                               hints=levels)
        lines += [".control"] + sweep(TEMPS, start, "trimmed", outputs) + [".endc", ".end"]
        log = run(env["SIGNOFF_DIR"], f"trimmed_v{round(supply * 100)}", "\n".join(lines) + "\n", direct=True)
        checked(log, "trimmed_temp", TEMPS)
        currents = np.column_stack([values(log, f"out{lane}", len(TEMPS)) for lane in range(LANES)])
        for temp, row in zip(TEMPS, currents):
            errors[temp, supply] = worst_error_pct(row)
    worst = max(errors, key=errors.get)

    print(f"trim_code = {result.code}")
    print(f"worst_error_pct = {errors[worst]:.4f}")
    print(f"worst_temp_c = {worst[0]}")
    print(f"worst_vdd_v = {worst[1]}")


if __name__ == "__main__":
    bench(main, "trimmed")
