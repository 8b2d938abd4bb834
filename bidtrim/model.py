# ------------------------------------------------------------------
# model.py   error model of the trimmed output current
# ------------------------------------------------------------------
"""Trimmed output current from the terms of the Banba core:

    I_PTAT(T) = ((k T / q) ln(N) - V_OS(T)) / R3(T)
    I_CTAT(T) = V_A(T) / R1(T)
    R(T)      = R(T0) (1 + tc1 (T - T0) + tc2 (T - T0)^2)
    I_B(T)    = I_PTAT(T) + I_CTAT(T)
    IREF      = I_B (96 + sum_k w_k b_k) / 96
    IOUT_i    = K_i IREF

V_OS = V(VA) - V(VB) is the loop's offset at the core nodes, the op-amp's input
offset over the tap ratio, which the PTAT voltage across R3 loses.

Temperatures are in C and currents in A, except outputs, which are in uA as the
benches print them."""

import math
from dataclasses import dataclass

import numpy as np

from bidtrim.figures import FigureError, read_points, series

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS          = 273.15
REFERENCE_TEMP        = 27.0
BASE_UNITS            = 96
BITS                  = 6
CODES                 = 64
LANES                 = 8
NOMINAL_CODE          = 32

# V(VA) - V(VB) beyond this is no loop offset but a core that does not regulate
OFFSET_LIMIT_V        = 5e-3
TEMPCO_RANGE          = (-20.0, 100.0)


class ModelError(ValueError):
    pass


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_CELSIUS


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * kelvin(temp_c)


def _array(values, what, count=None, least=None, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not a list of numbers: {values!r}") from None
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{what}: expected a flat, non-empty list of numbers")
    if count is not None and array.size != count:
        raise ModelError(f"{what}: expected {count} values, got {array.size}")
    if least is not None and array.size < least:
        raise ModelError(f"{what}: a fit needs {least} points or more, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what}: holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise ModelError(f"{what}: holds a value that is not positive")
    return array


def _temperatures(temps, what, least):
    temps = _array(temps, what, least=least)
    if np.unique(temps).size != temps.size:
        raise ModelError(f"{what}: a temperature appears twice")
    return temps


# ------------------------------------------------------------------
# Terms of the core
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Resistance:
    """R(T) = R(T0) (1 + tc1 (T - T0) + tc2 (T - T0)^2), in Ohm."""

    r0: float
    tc1: float
    tc2: float
    t0: float = REFERENCE_TEMP

    def __call__(self, temp_c):
        step = np.asarray(temp_c, dtype=float) - self.t0
        return self.r0 * (1 + self.tc1 * step + self.tc2 * step ** 2)


@dataclass(frozen=True)
class LogRatio:
    """ln N(T) = ln N(T0) + slope (T - T0).

    N is the effective Q2/Q1 ratio that V(VA) - V(VQ2) shows. Q2 runs at an eighth
    of Q1's current density, where the npn13G2 carries more of its current as
    non-ideal base current, so N lies above the area ratio of 8 and rises with T
    (8.30 to 8.59 from -10 to 90 C at tt). The slope is fitted from the same fit
    temperatures as every other term."""

    value0: float
    slope: float
    t0: float = REFERENCE_TEMP

    def __call__(self, temp_c):
        return self.value0 + self.slope * (np.asarray(temp_c, dtype=float) - self.t0)


@dataclass(frozen=True)
class LoopOffset:
    """V_OS(T) = V_OS(T0) + slope (T - T0), fitted from the fit temperatures."""

    value0: float = 0.0
    slope: float = 0.0
    t0: float = REFERENCE_TEMP

    def __call__(self, temp_c):
        return self.value0 + self.slope * (np.asarray(temp_c, dtype=float) - self.t0)


@dataclass(frozen=True)
class DiodeVoltage:
    """V_A(T) = a + b T + c T ln(T), T in kelvin.

    This is the usual form of a junction voltage at a current that follows a power
    of T; c carries the curvature that a straight line misses."""

    a: float
    b: float
    c: float

    def __call__(self, temp_c):
        absolute = kelvin(temp_c)
        return self.a + self.b * absolute + self.c * absolute * np.log(absolute)


@dataclass(frozen=True)
class Core:
    """R1 and R3 are counts of the rppd unit, measured on the core itself."""

    unit: Resistance
    r1_units: float
    r3_units: float
    log_ratio: LogRatio
    diode: DiodeVoltage
    offset: LoopOffset = LoopOffset()

    @property
    def area_ratio(self):
        return math.exp(self.log_ratio.value0)

    def r1(self, temp_c):
        return self.unit(temp_c) * self.r1_units

    def r3(self, temp_c):
        return self.unit(temp_c) * self.r3_units

    def ptat(self, temp_c):
        return (thermal_voltage(temp_c) * self.log_ratio(temp_c) - self.offset(temp_c)) / self.r3(temp_c)

    def ctat(self, temp_c):
        return self.diode(temp_c) / self.r1(temp_c)

    def bias(self, temp_c):
        return self.ptat(temp_c) + self.ctat(temp_c)


def measured_terms(core, temps, va, vb, vq2):
    """The core's own terms from its node voltages: (VB - VQ2)/R3 and VA/R1, in A."""
    temps = _array(temps, "temperatures")
    va = _array(va, "V(VA)", temps.size)
    vb = _array(vb, "V(VB)", temps.size)
    vq2 = _array(vq2, "V(VQ2)", temps.size)
    return (vb - vq2) / core.r3(temps), va / core.r1(temps)


def check_terms(core, temps, va, vb, vq2, bound_pct):
    """Fail unless the model's I_PTAT and I_CTAT meet the core's own within bound_pct
    at every temperature; return the largest difference in percent."""
    temps = _array(temps, "temperatures")
    ptat, ctat = measured_terms(core, temps, va, vb, vq2)
    worst = 0.0
    for name, model, measured in (("I_PTAT", core.ptat(temps), ptat), ("I_CTAT", core.ctat(temps), ctat)):
        if np.any(measured <= 0):
            raise ModelError(f"the core's {name} is not positive: {measured}")
        errors = np.abs(model - measured) / measured * 100
        index = int(np.argmax(errors))
        if errors[index] > bound_pct:
            raise ModelError(f"the model's {name} misses the core's by {errors[index]:.3f}% at "
                             f"{temps[index]:g} C (bound {bound_pct:g}%): model {model[index] * 1e6:.5f} uA, "
                             f"core {measured[index] * 1e6:.5f} uA")
        worst = max(worst, float(errors[index]))
    return worst


# ------------------------------------------------------------------
# Trim array, distribution mirror and the whole model
# ------------------------------------------------------------------

def code_units(code, weights):
    """Units of p3 plus the bits that are on, in unit fingers."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"code {code!r} is outside 0 to {CODES - 1}")
    return BASE_UNITS + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def box_tempco_ppm(temps, currents, nominal):
    """Box-method coefficient: span of the currents over the span of temperature,
    against a nominal current, in ppm/C."""
    temps = _temperatures(temps, "tempco temperatures", 2)
    currents = _array(currents, "tempco currents", temps.size)
    if nominal <= 0:
        raise ModelError(f"tempco: nominal current {nominal:g} is not positive")
    return float((currents.max() - currents.min()) / nominal / (temps.max() - temps.min()) * 1e6)


@dataclass(frozen=True)
class Model:
    core: Core
    weights: tuple
    ratios: tuple

    def reference(self, temp_c, code):
        return self.core.bias(temp_c) * code_units(code, self.weights) / BASE_UNITS

    def outputs_ua(self, temp_c, code):
        """Every output at one temperature, in uA."""
        return np.array(self.ratios) * float(self.reference(temp_c, code)) * 1e6

    def tempco_ppm(self, code, low=TEMPCO_RANGE[0], high=TEMPCO_RANGE[1], points=121):
        """Box-method coefficient of the outputs, against their current at 27 C. Every
        K_i is flat in T, so every output has the coefficient of IREF."""
        temps = np.linspace(low, high, points)
        currents = self.reference(temps, code)
        return box_tempco_ppm(temps, currents, float(self.reference(REFERENCE_TEMP, code)))


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

def fit_resistance(temps, ohms, t0=REFERENCE_TEMP):
    temps = _temperatures(temps, "resistor temperatures", 3)
    ohms = _array(ohms, "resistances", temps.size, positive=True)
    c2, c1, c0 = np.polyfit(temps - t0, ohms, 2)
    return Resistance(float(c0), float(c1 / c0), float(c2 / c0), t0)


def fit_log_ratio(temps, differences, t0=REFERENCE_TEMP):
    """ln N(T) from V(VA) - V(VQ2) = (k T / q) ln N(T), a straight line in T."""
    temps = _temperatures(temps, "diode temperatures", 3)
    differences = _array(differences, "V(VA) - V(VQ2)", temps.size, positive=True)
    slope, value0 = np.polyfit(temps - t0, differences / thermal_voltage(temps), 1)
    return LogRatio(float(value0), float(slope), t0)


def fit_loop_offset(temps, differences, t0=REFERENCE_TEMP, limit=OFFSET_LIMIT_V):
    """V_OS(T) from V(VA) - V(VB), a straight line in T; a difference beyond the
    limit means that the loop does not hold the core nodes together."""
    temps = _temperatures(temps, "offset temperatures", 2)
    differences = _array(differences, "V(VA) - V(VB)", temps.size)
    worst = float(np.max(np.abs(differences)))
    if worst > limit:
        raise ModelError(f"V(VA) - V(VB) reaches {worst * 1e3:.3g} mV, beyond a loop offset of "
                         f"{limit * 1e3:g} mV")
    slope, value0 = np.polyfit(temps - t0, differences, 1)
    return LoopOffset(float(value0), float(slope), t0)


def fit_diode_voltage(temps, volts):
    temps = _temperatures(temps, "diode temperatures", 4)
    volts = _array(volts, "V(VA)", temps.size, positive=True)
    absolute = kelvin(temps)
    basis = np.column_stack([np.ones_like(absolute), absolute, absolute * np.log(absolute)])
    (a, b, c), *_ = np.linalg.lstsq(basis, volts, rcond=None)
    return DiodeVoltage(float(a), float(b), float(c))


def fit_bit_weights(currents_ua):
    """Weights in unit fingers from all 64 codes, I = A (96 + sum w_k b_k) / 96."""
    currents = _array(currents_ua, "trim currents", CODES, positive=True)
    bits = np.array([[code >> bit & 1 for bit in range(BITS)] for code in range(CODES)], dtype=float)
    basis = np.column_stack([np.ones(CODES), bits])
    solution, *_ = np.linalg.lstsq(basis, currents, rcond=None)
    base, gains = solution[0], solution[1:]
    if base <= 0:
        raise ModelError(f"trim currents: the fitted code-0 current is not positive ({base:g})")
    weights = tuple(float(BASE_UNITS * gain / base) for gain in gains)
    if any(weight <= 0 for weight in weights):
        raise ModelError(f"trim currents: a bit weight is not positive: {weights}")
    return weights


def fit_mirror_ratios(outputs_ua, references):
    """Each output over the reference current, averaged over the fit temperatures."""
    references = _array(references, "reference currents", positive=True)
    try:
        outputs = np.asarray(outputs_ua, dtype=float) * 1e-6
    except (TypeError, ValueError):
        raise ModelError("output currents: not a table of numbers") from None
    if outputs.ndim != 2 or outputs.shape[0] != references.size or not np.all(np.isfinite(outputs)):
        raise ModelError(f"output currents: expected one finite row for each of {references.size} temperatures")
    if np.any(outputs <= 0):
        raise ModelError("output currents: an output is not positive")
    return tuple(float(ratio) for ratio in (outputs / references[:, None]).mean(axis=0))


# ------------------------------------------------------------------
# Block data from the model bench's logs
# ------------------------------------------------------------------

@dataclass(frozen=True)
class BlockData:
    """What the block simulations gave at the fit temperatures; outputs at code 32."""

    temps: tuple
    unit_ohm: np.ndarray
    r1_ohm: np.ndarray
    r3_ohm: np.ndarray
    va: np.ndarray
    vb: np.ndarray
    vq2: np.ndarray
    outputs_ua: np.ndarray
    trim_ua: np.ndarray
    trim_temp: float


def read_series(log, tag, count):
    """Values of the rows 'TAG INDEX VALUE' 0 .. count-1; a missing or garbled row fails."""
    try:
        return np.array(series(read_points(log, tag), count, tag))
    except FigureError as error:
        raise ModelError(f"bench log: {error}") from None


def read_resistance(log, name, count):
    """Ohms from the currents in uA at two probe levels, which cancels any leakage."""
    low = read_series(log, "probe_low", 1)[0]
    high = read_series(log, "probe_high", 1)[0]
    step = read_series(log, f"{name}_high", count) - read_series(log, f"{name}_low", count)
    if high <= low or np.any(step <= 0):
        raise ModelError(f"bench log: {name} current does not rise from {low:g} to {high:g} V")
    return (high - low) / (step * 1e-6)


def read_block_data(resistor_log, fit_log, temps, lanes=LANES):
    temps = tuple(float(temp) for temp in _temperatures(temps, "fit temperatures", 1))
    count = len(temps)
    swept = read_series(fit_log, "fit_temp", count)
    if not np.allclose(swept, temps):
        raise ModelError(f"bench log: fit points swept at {swept.tolist()}, not at {list(temps)}")
    trim_temp = float(read_series(fit_log, "trim_temp", 1)[0])
    if trim_temp not in temps:
        raise ModelError(f"bench log: the trim characteristic ran at {trim_temp:g} C, not at a fit temperature")
    return BlockData(temps=temps,
                     unit_ohm=read_resistance(resistor_log, "unit", count),
                     r1_ohm=read_resistance(resistor_log, "core_r1", count),
                     r3_ohm=read_resistance(resistor_log, "core_r3", count),
                     va=read_series(fit_log, "fit_va", count),
                     vb=read_series(fit_log, "fit_vb", count),
                     vq2=read_series(fit_log, "fit_vq2", count),
                     outputs_ua=np.column_stack([read_series(fit_log, f"fit_out{lane}", count)
                                                 for lane in range(lanes)]),
                     trim_ua=read_series(fit_log, "trim_point", CODES),
                     trim_temp=trim_temp)


def fit_model(data):
    temps = np.array(data.temps)
    unit = fit_resistance(temps, data.unit_ohm)

    # R1 and R3 counted in units on the drawn core, so that a wrong count shows
    r1_units = float(np.mean(_array(data.r1_ohm, "R1", temps.size, positive=True) / unit(temps)))
    r3_units = float(np.mean(_array(data.r3_ohm, "R3", temps.size, positive=True) / unit(temps)))

    log_ratio = fit_log_ratio(temps, np.asarray(data.va) - np.asarray(data.vq2))
    offset = fit_loop_offset(temps, np.asarray(data.va) - np.asarray(data.vb))
    core = Core(unit, r1_units, r3_units, log_ratio, fit_diode_voltage(temps, data.va), offset)
    weights = fit_bit_weights(data.trim_ua)

    # K_i against the core's own terms, not the fitted ones
    ptat, ctat = measured_terms(core, temps, data.va, data.vb, data.vq2)
    references = (ptat + ctat) * code_units(NOMINAL_CODE, weights) / BASE_UNITS
    return Model(core, weights, fit_mirror_ratios(data.outputs_ua, references))
