#-----------------------------------------------------------------------------------------------
# cil_mirror.py   cascoded PMOS mirror of the CIL loop, its cascode bias, sink cascode and pg MIM
#-----------------------------------------------------------------------------------------------
# Rows (layout/units.py), from the bottom: the sink cascode KC (four NMOS units, gate ns) in the
# block's vss ring; then one n-well over four PMOS rows: the twelve cascode units, two rows of
# mirror strings, the 16-unit bias string. One dummy unit at each row end, every strip tied.
# Mirror (A = XPM1, N1's branch; B = XPM2, the diode; C = XPM3, N3's branch), one string a slot:
#     row 3:  C B A
#     row 2:  A B C
# each device has one string in each row and its two strings at mirrored columns, so all three
# centroids sit at the array's centre (linear gradients in x and y cancel); the diode B holds the
# middle column. Cascodes in one row, grouped by branch, A A A A C C C C B B B B: ng (A) and d2
# (B, pg in the macro) are the loop's high-impedance drains, and their tracks stay a third as
# long as an interleaved row's, with an empty track on each side, under no plate, off the
# well's vdd and off each other (interleaved, the extracted ng took 20 fF from vdd and 14 fF from
# d2, and VREF/VDD at 1 kHz fell from -45 to -37 dB: doc/notes.md 30). A cascode's mismatch moves
# its branch's current only through the mirror's VSD, so they need no common centroid. ns leaves
# on the NMOS row, outside the well.
# The bias string lies above, one strip of 16 units; its drain and gate pc reach the cascodes and
# KC by a met1 lane. The pg MIM: five 26 x 20 um cap_mim_m3_1 units in a row over the mirror
# strings and the bias string, wholly over the n-well; their metal3 bottom plates one plane on
# vdd (via1 + via2 on both n+ bars at the tap strips of rows 2 to 4), their metal4 top plates one
# plane, taken down to pg's met2 port past the ring's right side (via3, via2).
import units as u

NU, PU = u.NU, u.PU
KINDS = {0: NU, 1: PU, 2: PU, 3: PU, 4: PU}
PX0 = 2 * PU.px                    # rows 1 to 3 (14 slots) centred under row 4 (18 slots)
NX0 = (18 * PU.px - 850) // 2 - (6 * NU.px - 850) // 2      # KC's row centred too
X0S = {0: NX0, 1: PX0, 2: PX0, 3: PX0, 4: 0}
BR = {"A": ("ng", "m1"), "B": ("d2", "m2"), "C": ("ns", "m3")}   # cascode drain, mirror drain


def dummy(r, c, net):
    return (r, c, 1, net, net, net)


# (row, column, units, gate, drain, source)
SEGMENTS = (
    # row 0: sink cascode KC1..4, pc to db at gate ns
    [dummy(0, 0, "vss")] + [(0, c, 1, "ns", "pc", "db") for c in (1, 2, 3, 4)]
    + [dummy(0, 5, "vss")]
    # row 1: cascodes XPC1..3, four parallel units each, gate pc, from the mirror drain
    + [dummy(1, 0, "vdd")]
    + [(1, 1 + k, 1, "pc", BR[b][0], BR[b][1]) for k, b in enumerate("AAAACCCCBBBB")]
    + [dummy(1, 13, "vdd")]
    # rows 2 and 3: mirror strings of four, drain at the left, source vdd at the right
    + [dummy(2, 0, "vdd")] + [(2, 1 + 4 * k, 4, "pg", BR[b][1], "vdd") for k, b in enumerate("ABC")]
    + [dummy(2, 13, "vdd")]
    + [dummy(3, 0, "vdd")] + [(3, 1 + 4 * k, 4, "pg", BR[b][1], "vdd") for k, b in enumerate("CBA")]
    + [dummy(3, 13, "vdd")]
    # row 4: bias string XPB1..4, 16 units, diode at pc, source vdd
    + [dummy(4, 0, "vdd"), (4, 1, 16, "pc", "pc", "vdd"), dummy(4, 17, "vdd")]
)
# ports on met2 past the ring: the core array's nets on the left, d2 (joined to pg in the macro),
# pg and pc on the right (the edge that out_branch is to sit against)
PORTS = [("db", 0, "L"), ("ns", 0, "L"), ("ng", 1, "L"), ("d2", 1, "R"),
         ("pg", 3, "R"), ("pc", 4, "R")]
QUIET = ("ng", "d2", "ns", "pg")

MIM_W, MIM_L, MIM_N, MIM_GAP = 26, 20, 5, 1500      # um, um, units, nm between capm units
# The MIM: top plates (metal4) on pg, bottom plates (metal3) one plane on vdd, 2.5 um past the top
# plates, all over the n-well, which reaches up past the bias row to hold it (0.6 um past it).
# Magic gives a plate's edges and the capm area some capacitance to the substrate even over a
# well: 12 fF on pg as first drawn, 8.4 fF so (pg on the bottom plates gave 12.5 fF), and each fF
# on pg costs VREF/VDD at 1 kHz ~0.17 dB (doc/notes.md 30). The MIM starts 1.5 um above the
# cascode row's tracks, so that ng and d2 run under no plate (9.8 fF from vdd under it, 5 fF so).
MIM_CLEAR = 1500
PLANE_M = 2500
WELL_M = 600


def free_y(ys, lo, hi, clear):
    """a y in [lo, hi] at least `clear` from every y of ys, nearest the middle, or None"""
    mid = (lo + hi) // 2
    ok = [y for y in range(lo, hi + 1, 10) if all(abs(y - t) >= clear for t in ys)]
    return min(ok, key=lambda y: abs(y - mid)) if ok else None


def build(segments=SEGMENTS, ports=PORTS, name="cil_mirror"):
    # a first pass places the rows; the MIM then lies above the cascode row's tracks, wholly over
    # the n-well, which the second pass raises to hold it
    _, y0, ty, _, _ = u.draw_rows(name, KINDS, segments, ports, X0S, quiet=QUIET)
    my0 = max(y for (r, _), y in ty.items() if r == 1) + MIM_CLEAR
    well_h = my0 + MIM_L * 1000 + WELL_M - (y0[1] - 1100)
    cl, y0, ty, (ring_l, yb, ring_r, yt), _ = u.draw_rows(
        name, KINDS, segments, ports, X0S, quiet=QUIET, well_h=well_h)
    nbar_l, nbar_r = ring_l + 1900, ring_r - 1900        # units.draw_rows: n+ bars in the ring

    # vdd: via1 + via2 on both n+ bars at each PMOS row's tap strip, clear of every met2 track,
    # up to the metal3 plane of the bottom plates
    tys = list(ty.values())
    vys = []
    for r in (2, 3, 4):
        t0 = y0[r] + PU.W + 1200
        y = free_y(tys, t0 - 300, t0 + 700, 185 + 140 + 130)
        assert y is not None, f"no room for vdd's via2 at row {r}"
        vys.append(y)
        for x in (nbar_l, nbar_r):
            u.via1(cl, x, y)
            u.via2(cl, x, y)

    # the MIM units in a row, centred on the block; bottom plates one metal3 plane from bar to
    # bar on vdd, 1 um past the top plates below (0.5 um above the cascode row's tracks) and
    # PLANE_M above
    W, L = MIM_W * 1000, MIM_L * 1000
    span = MIM_N * W + (MIM_N - 1) * MIM_GAP
    mx0 = (nbar_l + nbar_r) // 2 - span // 2
    mx0 -= mx0 % 5
    mx1 = mx0 + span
    for k in range(MIM_N):
        u.mim(cl, mx0 + k * (W + MIM_GAP), my0, MIM_W, MIM_L)
    u_lo = min(min(vys) - 165, my0 - 1000)
    u_hi = max(max(vys) + 165, my0 + L + PLANE_M)
    cl.rect(u.MET3, nbar_l - 300, u_lo, nbar_r + 300, u_hi)
    # top plates: one metal4 plane over the five units, a strap to pg past the ring's right
    # side: via3 onto a metal3 pad (1.34 um clear of capm, capm.11), via2 onto pg's met2 port
    cl.rect(u.MET4, mx0, my0, mx1, my0 + L)
    ypg = ty[(3, "pg")]
    assert my0 + 300 <= ypg <= my0 + L - 300, "pg's port track is off the plate"
    xv2, xv3 = ring_r + 1100, ring_r + 550
    cl.rect(u.MET4, mx1 - 1000, ypg - 300, xv3 + 300, ypg + 300)
    u.via2(cl, xv2, ypg)
    u.via3(cl, xv3, ypg)
    cl.rect(u.MET3, xv3 - 190, ypg - 190, xv2 + 190, ypg + 190)
    cl.label(u.MET4, "pg", (mx0 + mx1) // 2, my0 + L // 2)
    return cl


if __name__ == "__main__":
    u.main(build, "cil_mirror")
