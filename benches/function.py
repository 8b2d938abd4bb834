# ------------------------------------------------------------------
# function.py   production trim, then power-up of the whole macro
# ------------------------------------------------------------------

from macro import bench, macro_netlist, production_trim, run, value
from bidtrim.figures import worst_error_pct

RAMP_US = 10
END_US = 30


def main(env):
    result = production_trim(env)

    # Power-up at the corner with that code. The transient starts from the
    # operating point of the dead supply, since a uic run would start from the
    # lane deck's node hints (failure 41).
    supply = f"vdd vdd 0 pwl(0 0 {RAMP_US}u {{vdd}})"
    lines = [f"* power-up at code {result.code}"] + macro_netlist(env, supply=supply, code=result.code)
    lines += [".control", f"tran 20n {END_US}u"]
    for index in range(8):
        lines.append(f"meas tran out{index} avg i(vsense{index}) from={END_US - 1}u to={END_US}u")
        lines.append(f"let current = out{index}*1e6")
        lines.append(f"echo out{index}_ua $&current")
    lines += [".endc", ".end"]
    log = run(env["SIGNOFF_DIR"], "powerup", "\n".join(lines) + "\n")
    currents = [value(log, f"out{index}_ua") for index in range(8)]

    print(f"trim_code = {result.code}")
    print(f"untrimmed_error_pct = {abs(result.error_before_pct):.4f}")
    print(f"itest_error_pct = {abs(result.error_after_pct):.4f}")
    print(f"worst_error_pct = {worst_error_pct(currents):.4f}")


if __name__ == "__main__":
    bench(main, "function")
