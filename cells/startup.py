# ------------------------------------------------------------------
# startup.py   bandgap start-up released by replica diode conduction
# ------------------------------------------------------------------

from leafgen import Leaf

COPY_UNITS = 6          # trim-unit fingers in the VG copy
REPLICA_UNITS = 7       # rhigh units of the replica resistor
REPLICA_W = 0.5
REPLICA_L = 100

startup = Leaf("startup", "bandgap start-up released by replica diode conduction",
               [("VDD", "inout"), ("VSS", "inout"), ("VG", "inout")])

# scaled copy of the core current
startup.mos("MC", "pmos", "X", "VG", "VDD", "VDD", w=COPY_UNITS, l=10, ng=COPY_UNITS,
            note="6 trim units, 1/16 of p1")

# replica of the R1 leg
# The replica resistor is rhigh, not rppd: its negative TC cancels the rise of the
# PTAT share with temperature, which would otherwise move the release from 0.95 of
# final current at -20 C to 0.6 at 100 C.
for index in range(REPLICA_UNITS):
    top = "X" if index == 0 else f"NR_{index}"
    bottom = "VSS" if index == REPLICA_UNITS - 1 else f"NR_{index + 1}"
    startup.resistor(f"RR_{index}", top, bottom, "VSS", REPLICA_W, REPLICA_L, model="rhigh",
                     note="about 14 x R1, rhigh" if index == 0 else "")
startup.npn("QD", "X", "X", "VSS", "VSS", note="replica diode, one npn13G2")
startup.npn("QS", "S", "X", "VSS", "VSS", note="senses the replica diode current")

# hold node: high until the replica diode conducts
startup.mos("MU", "pmos", "S", "VG", "VDD", "VDD", w=1, l=10, ng=1,
            note="one trim unit, release at 1/6 of the copy")

# Hold S high in the zero state. The coupling cap lifts S with a fast supply ramp,
# which the always-on hold alone charges too slowly.
# The hold pull-up is 0.3/400, drawn as two 0.3/200 halves in series, the
# second in its own well with the body on its source, so that the pair
# behaves as one long device. Narrower fingers break the kit generator's
# metal rules, and 400 um does not fit the core width.
startup.mos("MW_0", "pmos", "W", "VSS", "VDD", "VDD", w=0.3, l=200, note="always on, some 10 nA, half of 0.3/400")
startup.mos("MW_1", "pmos", "S", "VSS", "W", "W", w=0.3, l=200, note="second half, body on its source")
startup.mim("CS", "VDD", "S", w=10, l=10, note="150 fF, S follows a 10 us ramp")
startup.mos("MK", "nmos", "VG", "S", "VSS", "VSS", w=1, l=1, note="pulls VG down while S is high")

if __name__ == "__main__":
    startup.write("cells", "cells/startup.py")
