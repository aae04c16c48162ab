#-----------------------------------------------------------------------------------------------
# pdown.py   power-down clamps, GDS writer
#-----------------------------------------------------------------------------------------------
# Three rows (layout/units.py): the NMOS pull-downs at pd and the inverter's NMOS, the vref
# clamp XDV (nfet_01v8 W 1 L 8) alone, and the PMOS row in its n-well: the inverter's PMOS and
# the two pull-ups at pdn. No matching: each clamp is one contacted unit, as cells/pdown.spice.
import units as u

ND8 = u.Dev("n", 8000, 1000)      # XDV: L 8 for its off-leakage against the load's 13 nA
KINDS = {0: u.NU, 1: ND8, 2: u.PU}
# (row, column, units, gate, drain, source)
SEGMENTS = [
    (0, 0, 1, "pd", "pdn", "vss"),    # XIN
    (0, 1, 1, "pd", "ng", "vss"),     # XDG
    (0, 2, 1, "pd", "ns", "vss"),     # XDS
    (1, 0, 1, "pd", "vref", "vss"),   # XDV
    (2, 0, 1, "pd", "pdn", "vdd"),    # XIP
    (2, 1, 1, "pdn", "pg", "vdd"),    # XUG
    (2, 2, 1, "pdn", "pc", "vdd"),    # XUC
]
# ports on met2 past the ring: the core's nets on the left, pd and the pull-ups' on the right
PORTS = [("ng", 0, "L"), ("ns", 0, "L"), ("vref", 1, "L"), ("pd", 0, "R"), ("pdn", 2, "R"),
         ("pg", 2, "L"), ("pc", 2, "L")]


def build(segments=SEGMENTS, ports=PORTS, name="pdown"):
    return u.draw_rows(name, KINDS, segments, ports)[0]


if __name__ == "__main__":
    u.main(build, "pdown")
