# ------------------------------------------------------------------
# banba_core.py   Banba current-mode bandgap core
# ------------------------------------------------------------------

from leafgen import Leaf

# rppd unit resistor, interdigitated in the layout
UNIT_W = 2
UNIT_L = 35
R3_UNITS = 4
R2_UNITS = 32
TAP_UNITS = 26          # units below the op-amp tap, 0.81 of the diode voltage

Q1_COUNT = 4
Q2_COUNT = 32

core = Leaf("banba_core", "Banba current-mode bandgap core",
            [("VDD", "inout"), ("VSS", "inout"), ("VG", "in"),
             ("VA", "out"), ("VB", "out"), ("VA_TAP", "out"), ("VB_TAP", "out"),
             ("VQ2", "out")])

# matched branch PMOS
core.mos("MP1", "pmos", "VA", "VG", "VDD", "VDD", w=96, l=10, ng=96, note="96 trim units, same W/L as p3")
core.mos("MP2", "pmos", "VB", "VG", "VDD", "VDD", w=96, l=10, ng=96, note="96 trim units, same W/L as p3")

# diodes, 1:8 in 6 x 6 common centroid
for index in range(Q1_COUNT):
    core.npn(f"Q1_{index}", "VA", "VA", "VSS", "VSS", note="Q1, one of four" if index == 0 else "")
for index in range(Q2_COUNT):
    core.npn(f"Q2_{index}", "VQ2", "VQ2", "VSS", "VSS", note="Q2, one of 32" if index == 0 else "")

# PTAT resistor
for index in range(R3_UNITS):
    top = "VB" if index == 0 else f"NR3_{index}"
    bottom = "VQ2" if index == R3_UNITS - 1 else f"NR3_{index + 1}"
    core.resistor(f"R3_{index}", top, bottom, "VSS", UNIT_W, UNIT_L,
                  note="R3 sets the PTAT term" if index == 0 else "")


# CTAT resistors, tapped at about 0.8 of the diode voltage
def divider(prefix, node, tap):
    for index in range(R2_UNITS):
        above = R2_UNITS - index
        top = node if index == 0 else (tap if above == TAP_UNITS else f"N{prefix}_{index}")
        below = above - 1
        bottom = "VSS" if below == 0 else (tap if below == TAP_UNITS else f"N{prefix}_{index + 1}")
        note = f"{prefix}, R2/R3 = {R2_UNITS}/{R3_UNITS} from the -20 to 100 C sweep" if index == 0 else ""
        core.resistor(f"{prefix}_{index}", top, bottom, "VSS", UNIT_W, UNIT_L, note=note)


divider("R1", "VA", "VA_TAP")
divider("R2", "VB", "VB_TAP")

if __name__ == "__main__":
    core.write("cells", "cells/banba_core.py")
