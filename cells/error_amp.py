# ------------------------------------------------------------------
# error_amp.py   two-stage Miller op-amp of the bandgap loop
# ------------------------------------------------------------------

from leafgen import Leaf

amp = Leaf("error_amp", "two-stage Miller op-amp of the bandgap loop",
           [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUT", "out")])

# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------

# The bias has its own rhigh branch. A copy of VG would raise the M7 sink as VG
# falls, so OUT would be regenerative inside the loop band.
amp.resistor("RB", "VDD", "NB", "VSS", 0.5, 330, model="rhigh", note="0.9 MOhm, about 1 uA at tt")
amp.mos("MB", "nmos", "NB", "NB", "VSS", "VSS", w=10, l=4, ng=5, note="5 bias units of 2/4")

# ------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------

# The tail is 1 uA so that D1 slews at about 0.2 V/us through CC, and the source
# resistors bring gm1 back to about 3 uS. They are rhigh like RB, so their drop
# follows the bias over corners.
amp.mos("M5", "nmos", "TAIL", "NB", "VSS", "VSS", w=10, l=4, ng=5, note="5 bias units, 1 uA tail")
amp.mos("M1", "nmos", "D1", "INP", "S1", "VSS", w=20, l=2.5, ng=2, note="50 um2, wide for tail headroom")
amp.mos("M2", "nmos", "D2", "INN", "S2", "VSS", w=20, l=2.5, ng=2, note="50 um2, wide for tail headroom")
amp.resistor("RS1", "S1", "TAIL", "VSS", 0.5, 73, model="rhigh", note="240 kOhm, gm1 3 uS")
amp.resistor("RS2", "S2", "TAIL", "VSS", 0.5, 73, model="rhigh", note="240 kOhm, gm1 3 uS")

# The load runs at M6 current density, so D1 sits at the level of D2 when M6
# carries the M7 sink. Its area is large because the degenerated pair refers a
# relative load mismatch to the input scaled by I/gm1, about 0.15 V.
amp.mos("M3", "pmos", "D2", "D2", "VDD", "VDD", w=48, l=10, ng=4, note="480 um2, W/L 4.8 for M6 density")
amp.mos("M4", "pmos", "D1", "D2", "VDD", "VDD", w=48, l=10, ng=4, note="480 um2, W/L 4.8 for M6 density")

# ------------------------------------------------------------------
# Zero-state lift
# ------------------------------------------------------------------

# While both inputs are below about 0.3 V, M10 and M11 are off, ZERO is high and
# LIFT low, so M8 pulls D1 up with VDD through the supply ramp and M6 stays off
# while the start-up pulls VG low. Once the core conducts, LIFT returns to VDD.
# The lift acts on D1 directly. A sink on D2 through the mirror would save the
# inverter, but it made the operating point of the lanes bench fall back to a
# transient op at about one corner in ten.
amp.mos("M9", "pmos", "ZERO", "VSS", "VDD", "VDD", w=0.3, l=40, note="weak always-on pull-up, W/L of 0.15/20")
amp.mos("M10", "nmos", "ZERO", "INP", "VSS", "VSS", w=0.5, l=4, note="trips near 0.3 V input")
amp.mos("M11", "nmos", "ZERO", "INN", "VSS", "VSS", w=0.5, l=4, note="trips near 0.3 V input")
amp.mos("M12", "nmos", "LIFT", "ZERO", "VSS", "VSS", w=1, l=1, note="overrides M13")
amp.mos("M13", "pmos", "LIFT", "VSS", "VDD", "VDD", w=0.3, l=40, note="weak always-on pull-up, W/L of 0.15/20")
amp.mos("M8", "pmos", "D1", "LIFT", "VDD", "VDD", w=1, l=2, note="several uA lift, under 1 nA off")

# ------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------

amp.mos("M6", "pmos", "OUT", "D1", "VDD", "VDD", w=90, l=1, ng=10, note="gm6 for VG pole")
amp.mos("M7", "nmos", "OUT", "NB", "VSS", "VSS", w=60, l=4, ng=30, note="30 bias units, 7 uA sink")

# ------------------------------------------------------------------
# Miller compensation
# ------------------------------------------------------------------

amp.resistor("RZ", "D1", "NZ", "VSS", 1, 190, note="50 kOhm, zero near VG pole")
# The kit's MIM is at most 30 um on a side, so CC is four equal plates.
for index in range(4):
    amp.mim(f"CC_{index}", "NZ", "OUT", 28.75, 28.75,
            note="4 x 1.25 pF, crossover near 100 kHz" if index == 0 else "")

if __name__ == "__main__":
    amp.write("cells", "cells/error_amp.py")
