# ------------------------------------------------------------------
# model.py   error model against the transistors at one corner
# ------------------------------------------------------------------

import numpy as np

from macro import BenchError, bench, macro_netlist, production_trim, run, spiceinit, sweep
from bidtrim.figures import error_pct
from bidtrim.model import BITS, CODES, LANES, ModelError, check_terms, fit_model, read_block_data, read_series

# The model is judged at -20, 27 and 100 C, so none of its parameters comes from those.
FIT_TEMPS    = (-10, 10, 45, 70, 90)
JUDGED_TEMPS = (-20, 27, 100)

# Resistor probe levels, low enough that Q1 and Q2 stay off. Each resistance is
# the difference of two readings, so the leakage of the p1 and p2 that are
# turned off drops out.
PROBE_LOW    = 0.05
PROBE_HIGH   = 0.15

# The op-amp's systematic offset, VB - VA, enters the core's PTAT term and not
# the model's, which reads N from VA. It reaches -170 uV, 0.25% of that term, at
# 90 C on slow_cold.
TERM_BOUND_PCT = 0.4


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def resistor_deck(env):
    """One rppd unit and the core's own R1 and R3, swept in temperature."""
    lines = ["* rppd unit and the core's R1 and R3",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             "vdd vdd 0 {vdd}",
             "vunit unit 0 0",
             "xunit unit 0 0 rppd w=2e-6 l=35e-6 b=0 m=1"]

    # Core alone with p1 and p2 off; the sources reach its labelled nets by their
    # flattened names, so R3's current is read in the VQ2 source alone.
    lines += ["xbg vdd 0 vdd vdd hold bandgap",
              "vprobe_va xbg.va 0 0",
              "vprobe_vb xbg.vb 0 0",
              "vprobe_vq2 xbg.vq2 0 0",
              ".control"]
    currents = {"unit": "-i(vunit)", "core_r1": "-i(vprobe_va)", "core_r3": "i(vprobe_vq2)"}
    lines += [f"echo probe_low 0 {PROBE_LOW}", f"echo probe_high 0 {PROBE_HIGH}"]
    for index, temp in enumerate(FIT_TEMPS):
        lines.append(f"option temp={temp}")
        for level, suffix in ((PROBE_LOW, "low"), (PROBE_HIGH, "high")):
            lines += [f"alter {source} dc = {level}" for source in ("vunit", "vprobe_va", "vprobe_vb")]
            lines.append("op")
            for name, current in currents.items():
                lines += [f"let current = {current}*1e6", f"echo {name}_{suffix} {index} $&current"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_echoes(tag, index, point):
    lines = []
    for lane in range(LANES):
        lines += [f"let current = i(vsense{lane})[{point}]*1e6", f"echo {tag}{lane} {index} $&current"]
    return lines


def fit_deck(env, trim_temp):
    """The macro at code 32 at the fit temperatures, then all 64 codes at one."""
    start = float(env["SIGNOFF_TEMP"])
    lines = ["* model fit points"] + macro_netlist(env, code=32) + [".control"]

    def record(index, point):
        echoes = []
        for net in ("va", "vb", "vq2"):
            echoes += [f"let voltage = v(xdut.xbg.{net})[{point}]", f"echo fit_{net} {index} $&voltage"]
        return echoes + output_echoes("fit_out", index, point)

    lines += sweep(FIT_TEMPS, start, "fit", record)

    # trim characteristic, pins stepped with alter as in the trim deck
    lines += [f"option temp={trim_temp}", f"echo trim_temp 0 {trim_temp}"]
    for code in range(CODES):
        for bit in range(BITS):
            level = env["SIGNOFF_VDD"] if code >> bit & 1 else "0"
            lines.append(f"alter vtrim{bit} dc = {level}")
        lines += ["op", "let current = (" + " + ".join(f"i(vsense{lane})" for lane in range(LANES)) + f")*1e6/{LANES}",
                  f"echo trim_point {code} $&current"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judged_deck(env, code):
    """The trimmed macro at the three judged temperatures."""
    start = float(env["SIGNOFF_TEMP"])
    lines = [f"* judged points at code {code}"] + macro_netlist(env, code=code) + [".control"]
    lines += sweep(JUDGED_TEMPS, start, "judged", lambda index, point: output_echoes("judged_out", index, point))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def main(env):
    folder = env["SIGNOFF_DIR"]
    spiceinit(folder)

    # block simulations at the corner's supply; the trim characteristic at the
    # fit temperature nearest the corner's own, where the node hints hold
    resistor_log = run(folder, "resistors", resistor_deck(env))
    trim_temp = min(FIT_TEMPS, key=lambda temp: abs(temp - float(env["SIGNOFF_TEMP"])))
    fit_log = run(folder, "fit", fit_deck(env, trim_temp))
    data = read_block_data(resistor_log, fit_log, FIT_TEMPS)
    model = fit_model(data)
    core = model.core

    # the model's terms must meet the core's own before it predicts anything
    term_error = check_terms(core, FIT_TEMPS, data.va, data.vb, data.vq2, TERM_BOUND_PCT)

    # production trim on the transistors, at 27 C and 1.20 V
    result = production_trim(env)

    # model and transistors at that code, at the corner's supply ($SIGNOFF_VDD)
    judged_log = run(folder, "judged", judged_deck(env, result.code))
    swept = read_series(judged_log, "judged_temp", len(JUDGED_TEMPS))
    if not np.allclose(swept, JUDGED_TEMPS):
        raise BenchError(f"judged points swept at {swept}, not at {JUDGED_TEMPS}")
    measured = np.column_stack([read_series(judged_log, f"judged_out{lane}", len(JUDGED_TEMPS))
                                for lane in range(LANES)])
    errors = [error_pct(predicted, transistor)
              for temp, row in zip(JUDGED_TEMPS, measured)
              for predicted, transistor in zip(model.outputs_ua(temp, result.code), row)]

    print(f"error_pct = {max(errors):.4f}")
    print(f"tempco_ppm = {model.tempco_ppm(result.code):.2f}")
    print(f"trim_code = {result.code}")
    print(f"term_error_pct = {term_error:.4f}")
    print(f"unit_r0_ohm = {core.unit.r0:.2f}")
    print(f"unit_tc1_ppm = {core.unit.tc1 * 1e6:.2f}")
    print(f"unit_tc2_ppm = {core.unit.tc2 * 1e6:.4f}")
    print(f"r1_units = {core.r1_units:.4f}")
    print(f"r3_units = {core.r3_units:.4f}")
    print(f"area_ratio = {core.area_ratio:.4f}")
    print(f"area_ratio_tc_ppm = {core.log_ratio.slope * 1e6:.1f}")
    print(f"va_a_v = {core.diode.a:.6f}")
    print(f"va_b_uv_per_k = {core.diode.b * 1e6:.4f}")
    print(f"va_c_uv_per_k = {core.diode.c * 1e6:.4f}")
    for bit, weight in enumerate(model.weights):
        print(f"weight{bit} = {weight:.4f}")
    for lane, ratio in enumerate(model.ratios):
        print(f"ratio{lane} = {ratio:.5f}")


if __name__ == "__main__":
    def checked(env):
        try:
            main(env)
        except ModelError as error:
            raise BenchError(str(error)) from None

    bench(checked, "model")
