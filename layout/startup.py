#-----------------------------------------------------------------------------------------------
# startup.py   start-up, GDS writer
#-----------------------------------------------------------------------------------------------
# Rows of units (layout/units.py), every unit of cells/startup.spice its own device: three NMOS
# rows, the sense inverters' NMOS and PMOS rows (W 0.42 L 0.5), three PMOS rows in one n-well.
# No MIM: the plan's table names the start-up's MIM, but the redesigned start-up has none (its
# floor is a bounded current, cells/startup.spice), so none is drawn.
# Matched inside the block, where the design relies on the ratio:
#   PO among PR    rows 6 and 7 each PR x 6, PO, PR x 6: PO's two units on the rows' centre
#                  column, so PO's centroid is PR's (the floor's 1/12)
#   DCA and DCB    16 units A B B A A B B A ..., one centroid (the clamp's two levels)
#   NSU among NXD  NSU NXD NSU NSU NXD NSU, one centroid (NSU takes 2 x PX's current)
#   MSP, DF, MSC   three two-unit strings side by side, DF in the middle (1:1 sinks)
#   NB and NBC     one row with the hold; NB is one twelve-unit string
# The sense node sn is kept short: HS beside NBC, PZS beside PS, the inverters at the same end
# (14 fF of wiring extracted; 30 fF with HS at the far end of NB).
# pg is kept short and quiet: its NMOS (SPG, MSP) at the left end of row 2, under PS and PZ, and
# an empty track each side. pg must follow vdd through the mirror's MIM: with SPG at the far end
# of row 0 and MSP at the far end of row 2, pg took 21 fF from vss, pd and the floor's nodes,
# and VREF/VDD at 1 kHz lost about 2 dB (doc/notes.md 30).
# Not matched: PS copies out_branch, NB copies N1 (core_array), PX copies the mirror device
# (cil_mirror), NNS copies N3 (core_array). Those devices sit in other blocks, so the ratios rest
# on the units' sizing alone, not on a shared centroid.
import units as u

# the sense inverters, W 0.42 L 0.5. units.py draws a gate's met1 stub L/2 + 0.145 um from its
# contacted ends, 0.135 um of met1 apart at L 0.5 (met1.2 wants 0.14): their contacted ends are
# 0.30 um (0.126 um2 and 1.44 um at W 0.42, in cells/startup.spice), every other unit keeps
# 0.29 um. The inverters sit two columns apart, so their ends keep 0.27 um of field.
NI = u.Dev("n", 500, 420, e_con=300)   # XI1N, XI2N
PI = u.Dev("p", 500, 420, e_con=300)   # XI1P, XI2P
KINDS = {0: u.NU, 1: u.NU, 2: u.NU, 3: NI, 4: PI, 5: u.PU, 6: u.PU, 7: u.PU}

# clamp: A = DCA (g -> c1), B = DCB (c1 -> vss), A B B A repeated
CLAMP = [(1, c, 1, "g", "g", "c1") if c % 4 in (0, 3) else (1, c, 1, "c1", "c1", "vss")
         for c in range(16)]
# floor cut: NSU (fd) around NXD (diode), 4:2 on one centroid
CUT = [(1, 17 + k, 1, "nxd", "nxd" if k in (1, 4) else "fd", "vss") for k in range(6)]
# floor reference's diode PR and its 1/12 copy PO, PO on the centre column of both rows
MIRROR = [(r, c, 1, "rr", "fd" if c == 6 else "rr", "vdd") for r in (6, 7) for c in range(13)]

# (row, column, units, gate, drain, source): a string has its drain at the left end
SEGMENTS = [
    # row 0: sense down and hold; cut at ns; pg switch
    (0, 0, 4, "pd", "sn", "vss"),       # XHS1..4
    (0, 4, 1, "ns", "sn", "nbc"),       # XNBC
    (0, 5, 12, "ng", "nbc", "vss"),     # XNB1..12
    (0, 17, 1, "ns", "fd", "vss"),      # XNNS
] + CLAMP + [
    (1, 16, 1, "snb", "g", "vss"),      # XGD
] + CUT + [
    # row 2: pg's switch and the sinks at the left end, under PS and PZ; the floor reference
    (2, 0, 1, "en", "pxg", "pg"),       # XSPG
    (2, 1, 2, "fd", "pg", "vss"),       # XMSP1..2
    (2, 3, 2, "fd", "fd", "vss"),       # XDF1..2
    (2, 5, 2, "fd", "pc", "vss"),       # XMSC1..2
    (2, 7, 1, "snb", "fd", "vss"),      # XFD
    (2, 8, 16, "g", "rr", "vss"),       # XNR1..16
    # rows 3 and 4: the sense inverters
    (3, 0, 1, "sn", "snb", "vss"),      # XI1N
    (3, 2, 1, "snb", "en", "vss"),      # XI2N
    (4, 0, 1, "sn", "snb", "vdd"),      # XI1P
    (4, 2, 1, "snb", "en", "vdd"),      # XI2P
    # row 5: sense up, floor gate, pg copy
    (5, 0, 1, "pg", "sn", "ma"),        # XPS
    (5, 1, 1, "pd", "sn", "pz"),        # XPZS
    (5, 2, 1, "ns", "pz", "pg"),        # XPZ
    (5, 3, 1, "vss", "g", "en"),        # XPU
    (5, 4, 1, "en", "pxg", "vdd"),      # XSPU
    (5, 5, 1, "pxg", "nxd", "vdd"),     # XPX
] + MIRROR
# ports on met2 past the ring: the core's nets on the left, pd on the right
PORTS = [("ng", 0, "L"), ("ns", 0, "L"), ("pg", 2, "L"), ("pc", 2, "L"), ("ma", 5, "L"),
         ("pd", 0, "R")]


def build(segments=SEGMENTS, ports=PORTS, name="startup"):
    cl, _, ty, _, lane = u.draw_rows(name, KINDS, segments, ports, quiet=("pg",))
    # en, the start's enable, labelled on its met2 track: the start-up and supply benches read
    # v(x1.xsu.en), and signoff reaches an inner net by its label alone when LVS fails (a
    # planted layout fault); no port, LVS matches with it
    cl.label(u.MET2, "en", lane["en"], ty[(5, "en")])
    return cl


if __name__ == "__main__":
    u.main(build, "startup")
