#-----------------------------------------------------------------------------------------------
# out_branch.py   cascoded output branch, GDS writer
#-----------------------------------------------------------------------------------------------
# 24 PMOS units (layout/units.py: pfet_01v8 W 2 L 8, gates vertical, one slot 8.85 um) in one
# n-well of their own, three rows of ten slots: one row of the eight cascodes (gate pc, vref to
# ma), two rows of two mirror strings (4 series units, gate pg, ma to vdd), one dummy at each row
# end (gate, drain and source on vdd). The unit, pitch and gate direction are cil_mirror's, so the
# block sits against the mirror's edge in the same orientation. PMOS only: no vss, no p-tap ring
# (two grounds that tap the substrate are one net). The four strings are one device and the eight
# cascodes another: no interleaving inside the block; its ratio to the mirror's diode is set by
# unit counts, and the trim takes up what is left. Placement is the table below, no router.
# vref's track has an empty track on each side: packed beside ma and vdd it took 22 fF from
# them, and the 1.95 to 1.4 V rail step moved VREF by 5.3 mV against 2.2 mV (doc/notes.md 30).
# The cascode row is the lowest, the strings above it: the lowest row's tracks lie 0.9 um from the
# well's edge, where pg took 4.2 fF of fringe to the substrate; pg must follow vdd (note 30).
import units as u

KINDS = {0: u.PU, 1: u.PU, 2: u.PU}
# (row, column, units, gate, drain, source)
SEGMENTS = [
    (0, 0, 1, "vdd", "vdd", "vdd"),   # dummy
] + [(0, 1 + k, 1, "pc", "vref", "ma") for k in range(8)] + [   # XC1..XC8
    (0, 9, 1, "vdd", "vdd", "vdd"),   # dummy
    (1, 0, 1, "vdd", "vdd", "vdd"),   # dummy
    (1, 1, 4, "pg", "ma", "vdd"),     # XM1
    (1, 5, 4, "pg", "ma", "vdd"),     # XM2
    (1, 9, 1, "vdd", "vdd", "vdd"),   # dummy
    (2, 0, 1, "vdd", "vdd", "vdd"),   # dummy
    (2, 1, 4, "pg", "ma", "vdd"),     # XM3
    (2, 5, 4, "pg", "ma", "vdd"),     # XM4
    (2, 9, 1, "vdd", "vdd", "vdd"),   # dummy
]
# ports on met2 past the n+ bars: the mirror's gates on the left (the side that faces
# cil_mirror), the branch's output and the start-up's tap ma on the right
PORTS = [("pg", 1, "L"), ("pc", 0, "L"), ("vref", 0, "R"), ("ma", 0, "R")]


def build(segments=SEGMENTS, ports=PORTS, name="out_branch"):
    return u.draw_rows(name, KINDS, segments, ports, quiet=("vref",))[0]


if __name__ == "__main__":
    u.main(build, "out_branch")
