# ------------------------------------------------------------------
# model_cases.py   synthetic core and bench logs for the model
# ------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

from bidtrim.model import (CODES, NOMINAL_CODE, Core, DiodeVoltage, LogRatio, LoopOffset, Model, Resistance,
                           code_units, thermal_voltage)

FIT_TEMPS    = (-10.0, 10.0, 45.0, 70.0, 90.0)
JUDGED_TEMPS = (-20.0, 27.0, 100.0)
TRIM_TEMP    = 10.0
PROBE_LOW    = 0.05
PROBE_HIGH   = 0.15

# close to what the bench fits at tt
UNIT    = Resistance(4558.0, 161e-6, 0.4e-6)
RATIO   = LogRatio(math.log(8.4), 350e-6)
DIODE   = DiodeVoltage(0.9812, 457.4e-6, -269.0e-6)
WEIGHTS = (0.99, 1.98, 3.97, 7.93, 15.87, 31.74)
RATIOS  = (2.020, 2.011, 2.027, 2.004, 2.019, 2.013, 2.024, 2.016)


@dataclass(frozen=True)
class SyntheticCore:
    """A macro whose every term is known; the bench's logs are written from it."""

    unit: Resistance = UNIT
    r1_units: float = 32.0
    r3_units: float = 4.0
    log_ratio: LogRatio = RATIO
    diode: DiodeVoltage = DIODE
    weights: tuple = WEIGHTS
    ratios: tuple = RATIOS

    # V(VA) - V(VB), the loop's offset at the core nodes
    offset: LoopOffset = LoopOffset()

    # the core's PTAT term over what its diodes and offset give
    ptat_scale: float = 1.0

    def model(self):
        core = Core(self.unit, self.r1_units, self.r3_units, self.log_ratio, self.diode, self.offset)
        return Model(core, self.weights, self.ratios)

    def nodes(self, temp):
        va = float(self.diode(temp))
        vq2 = va - float(thermal_voltage(temp) * self.log_ratio(temp))
        vb = vq2 + (va - vq2 - float(self.offset(temp))) * self.ptat_scale
        return va, vb, vq2

    def bias(self, temp):
        va, vb, vq2 = self.nodes(temp)
        resistance = float(self.unit(temp))
        return (vb - vq2) / (self.r3_units * resistance) + va / (self.r1_units * resistance)

    def outputs_ua(self, temp, code):
        reference = self.bias(temp) * code_units(code, self.weights) / 96
        return [ratio * reference * 1e6 for ratio in self.ratios]

    def resistor_log(self):
        lines = [f"probe_low 0 {PROBE_LOW}", f"probe_high 0 {PROBE_HIGH}"]
        for index, temp in enumerate(FIT_TEMPS):
            unit = float(self.unit(temp))
            for name, ohms in (("unit", unit), ("core_r1", self.r1_units * unit), ("core_r3", self.r3_units * unit)):
                lines.append(f"{name}_low {index} {PROBE_LOW / ohms * 1e6:.9g}")
                lines.append(f"{name}_high {index} {PROBE_HIGH / ohms * 1e6:.9g}")
        return "\n".join(lines) + "\n"

    def fit_log(self):
        lines = []
        for index, temp in enumerate(FIT_TEMPS):
            lines.append(f"fit_temp {index} {temp:g}")
            for net, volts in zip(("va", "vb", "vq2"), self.nodes(temp)):
                lines.append(f"fit_{net} {index} {volts:.9g}")
            for lane, current in enumerate(self.outputs_ua(temp, NOMINAL_CODE)):
                lines.append(f"fit_out{lane} {index} {current:.9g}")
        lines.append(f"trim_temp 0 {TRIM_TEMP:g}")
        for code in range(CODES):
            lines.append(f"trim_point {code} {np.mean(self.outputs_ua(TRIM_TEMP, code)):.9g}")
        return "\n".join(lines) + "\n"


def core(**changes):
    return replace(SyntheticCore(), **changes)
