#-----------------------------------------------------------------------------------------------
# core_array.py   common-centroid NMOS unit array, GDS writer
#-----------------------------------------------------------------------------------------------
# One unit slot for every nfet_01v8 unit (W = 1 um, L = 4 um, gates vertical, drain on the left).
# Slots of a row are 4.85 um apart: between two gates either a shared strip 0.85 um wide or a
# break (two contacted ends of 0.29 um and 0.27 um of field). Gates of a segment are joined by a
# poly bar above the diffusion. Each contact gets a met1 stub up or down to its net's met2 track
# in the row; a net in several rows drops a met1 lane over the gates. Lengths in nm.
import sys

# kit layers, the cell, contacts, packing, the ring and the writer: layout/units.py
from units import (DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI1, MCON, MET1, MET2, NU, Cell,
                   diff_contact, gate_contact, pack, spans, draw_ring, via1, write,
                   draw_segment as unit_segment)

#-----------------------------------------------------------------------------------------------
# unit and row geometry
#-----------------------------------------------------------------------------------------------
L_U, W_U   = 4000, 1000         # unit gate
E_CON      = 290                # contacted end: 0.06 + licon 0.17 + 0.06
STRIP      = 850                # gate to gate: two contacted ends and 0.27 um of field
PX         = L_U + STRIP        # slot pitch
ENDCAP     = 150                # poly past diffusion (poly.8 0.13)
BAR        = (1200, 1570)       # poly bar above the diffusion, npc over it
GATE_Y     = 1385               # poly contact
TAP_Y      = 2200               # substrate tap strip of the row
TRACK0     = -200               # lowest met2 track, from the diffusion's bottom
TRACK_P    = 400                # met2 track pitch: 0.26 wide, 0.14 apart
LANES      = (350, 750, 1150, 1550, 2450, 2850, 3250, 3650)   # met1 lanes over a gate
SW_L, SW_W = 500, 420           # bypass switch, not a unit
E_SW       = 360                # its contacted ends: room for three met1 stubs
NCOLS, NROWS = 20, 10           # active slots; a ring of dummy slots around them

#-----------------------------------------------------------------------------------------------
# placement: point symmetry about the array's centre, (r, c) <-> (9 - r, 19 - c)
#-----------------------------------------------------------------------------------------------
# (row, first column, units, gate, drain end, source end); a one-unit entry is a parallel unit
SEGMENTS = [
    # CIL pair, centre rows: N1 at the centre, N2 around it, sink and cascodes at the ends
    (4, 4, 1, "ns", "ng", "n1d"),   (5, 4, 1, "ns", "d2", "n2d"),    # NC1 / NC2
    (4, 5, 1, "ng", "db", "vss"),   (5, 14, 1, "ng", "db", "vss"),   # sink
    (4, 10, 1, "ng", "n1d", "vss"), (5, 9, 1, "ng", "n1d", "vss"),   # N1
    (4, 15, 1, "ns", "d2", "n2d"),  (5, 15, 1, "ns", "ng", "n1d"),   # NC2 / NC1
] + [(4, c, 1, "ng", "n2d", "nx") for c in (6, 7, 8, 9, 11, 12, 13, 14)] \
  + [(5, c, 1, "ng", "n2d", "nx") for c in (5, 6, 7, 8, 10, 11, 12, 13)] + [
    # self-cascode: N3 40 = 4 x 10 (diode), N4 35 = 9 + 9 + 8 + 9, checkerboard of segments
    (2, 0, 10, "ns", "ns", "n3a"),  (3, 10, 10, "ns", "n3a", "n3b"),
    (6, 0, 10, "ns", "n3b", "n3c"), (7, 10, 10, "ns", "n3c", "nx"),
    (2, 10, 9, "ns", "nx", "n4a"),  (3, 1, 9, "ns", "n4a", "n4b"),
    (6, 11, 8, "ns", "n4b", "n4c"), (7, 1, 9, "ns", "n4c", "vss"),
    # load string from vref: N0 = 1 + 1 + 4 + 4 + 8 + 20 = 38
    (6, 10, 1, "vref", "vref", "n0a"), (7, 0, 1, "vref", "n0a", "n0b"),
    (4, 0, 4, "vref", "n0b", "n0c"),   (8, 0, 4, "vref", "n0c", "n0d"),
    (9, 0, 8, "vref", "n0d", "n0e"),   (0, 0, 20, "vref", "n0e", "t6"),
    # trim groups, each ending at the array's right edge beside its switch
    (1, 0, 20, "vref", "t6", "g5a"),   (9, 8, 12, "vref", "g5a", "t5"),   # group 5: 32
    (8, 4, 16, "vref", "t5", "t4"),                                        # group 4: 16
    (5, 0, 4, "vref", "t4", "g3a"),    (5, 16, 4, "vref", "g3a", "t3"),   # group 3: 8
    (4, 16, 4, "vref", "t3", "t2"),                                        # group 2: 4
    (3, 0, 1, "vref", "t2", "g1a"),    (2, 19, 1, "vref", "g1a", "t1"),   # group 1: 2
    (6, 19, 1, "vref", "t1", "vss"),                                       # group 0: 1
]
# bypass switches in a column right of the array: (row, drain, gate, source)
SWITCHES = [
    (0, "t6", "byp5", "t5"),
    (9, "t5", "byp4", "t4"),
    (8, "t4", "byp3", "t3"),
    (5, "t3", "byp2", "t2"),
    (4, "t2", "byp1", "t1"),
    (6, "t1", "byp0", "vss"),
]
# ports brought out on met2 past the tap ring: (net, row, side)
PORTS = [("ng", 4, "L"), ("db", 4, "L"), ("d2", 5, "L"), ("ns", 2, "L"), ("vref", 1, "L")] + \
        [(g, r, "R") for r, _, g, _ in SWITCHES]


def xg(c):
    """left edge of the gate in column c"""
    return c * PX


#-----------------------------------------------------------------------------------------------
# drawing
#-----------------------------------------------------------------------------------------------
def draw_segment(cl, y0, seg, terms):
    unit_segment(cl, NU, y0, seg, terms)


def draw_switch(cl, y0, xs, sw, terms):
    r, dn, gate, sn = sw
    xp = xs + E_SW
    cl.rect(DIFF, xs, y0 + 290, xp + SW_L + E_SW, y0 + 290 + SW_W)
    cl.rect(POLY, xp, y0 + 290 - ENDCAP, xp + SW_L, y0 + BAR[1])
    cl.rect(NPC, xp, y0 + BAR[0], xp + SW_L, y0 + BAR[1])
    terms.append((r, xp + SW_L // 2, gate_contact(cl, xp + SW_L // 2, y0 + GATE_Y), gate))
    for x, net in ((xs + E_SW // 2, dn), (xp + SW_L + E_SW // 2, sn)):
        terms.append((r, x, diff_contact(cl, x, [y0 + 500]), net))


def build(segments=SEGMENTS, switches=SWITCHES, ports=PORTS, ncols=NCOLS, nrows=NROWS, name="core_array"):
    segs = segments + dummies_for(ncols, nrows)
    rows = sorted({s[0] for s in segs})
    xsw = xg(ncols + 1) + E_CON + 600                       # switch column
    ring_l, ring_r = xg(-1) - E_CON - 700, xsw + 2 * E_SW + SW_L + 700   # tap ring centres

    # terminals at a provisional row origin, to find every row's nets and x spans
    probe = Cell("probe")
    terms = []
    for s in segs:
        draw_segment(probe, 0, s, terms)
    for sw in switches:
        draw_switch(probe, 0, xsw, sw, terms)
    rows_of = {}
    for r, x, _, net in terms:
        rows_of.setdefault(net, set()).add(r)

    # lanes for nets in several rows, nearest free lane to the mean of its terminals
    free = sorted(xg(c) + o for c in range(ncols) for o in LANES)
    lane = {}
    for net in sorted(n for n, rs in rows_of.items() if len(rs) > 1 and n != "vss"):
        xs = [x for _, x, _, n in terms if n == net]
        mean = sum(xs) / len(xs)
        lane[net] = min(free, key=lambda v: (abs(v - mean), v))
        free.remove(lane[net])

    # met2 tracks of every row
    edge = {"L": ring_l - 1200, "R": ring_r + 1200}
    span = spans(terms, lane, {"vss": (ring_l, ring_r)})
    for net, r, side in ports:
        b = span[(r, net)]
        b[0], b[1] = min(b[0], edge[side]), max(b[1], edge[side])
    tracks, ntr = {}, 1
    for r in rows:
        t, n = pack([(b[0] - 200, b[1] + 200, net) for (rr, net), b in span.items() if rr == r])
        tracks.update({(r, net): k for net, k in t.items()})
        ntr = max(ntr, n)
    pitch = max(1530, TRACK_P * ntr - 440) + 500          # stubs of neighbour rows 0.14 apart
    pitch = -(-pitch // 10) * 10

    # the drawing at the real row origins
    cl = Cell(name)
    terms = []
    y_of = lambda r: (r + 1) * pitch
    for s in segs:
        draw_segment(cl, y_of(s[0]), s, terms)
    for sw in switches:
        draw_switch(cl, y_of(sw[0]), xsw, sw, terms)
    ty = lambda r, net: y_of(r) + TRACK0 + TRACK_P * tracks[(r, net)]
    for r, x, (m0, m1), net in terms:
        y = ty(r, net)
        cl.rect(MET1, x - 130, min(m0, y - 160), x + 130, max(m1, y + 160))
        via1(cl, x, y)
    for (r, net), b in span.items():
        y = ty(r, net)
        cl.rect(MET2, b[0] - 200, y - 130, b[1] + 200, y + 130)
        if net == "vss":
            for x in (ring_l, ring_r):
                via1(cl, x, y)
    for net, x in lane.items():
        ys = [ty(r, net) for r in rows_of[net]]
        cl.rect(MET1, x - 130, min(ys) - 160, x + 130, max(ys) + 160)
        for y in ys:
            via1(cl, x, y)
    for net, r, side in ports:
        cl.label(MET2, net, edge[side], ty(r, net))

    # implant over each row, a substrate tap above it (LU.2: n-diff within 15 um of a p-tap)
    d = cl.box[DIFF]
    for r in rows:
        y = y_of(r)
        cl.rect(NSDM, d[0] - 125, y - 125, d[2] + 125, y + W_U + 125)
        cl.rect(TAP, ring_l, y + TAP_Y, ring_r, y + TAP_Y + 410)
        cl.rect(LI1, ring_l, y + TAP_Y, ring_r, y + TAP_Y + 410)
        cl.rect(PSDM, ring_l, y + TAP_Y - 125, ring_r, y + TAP_Y + 535)
        for x in range(ring_l + 510, ring_r - 509, 510):
            cl.sq(LICON, x, y + TAP_Y + 205, 85)
    yb, yt = y_of(min(rows)) - 900, y_of(max(rows)) + pitch + 100
    draw_ring(cl, ring_l, yb, ring_r, yt)
    cl.label(MET1, "vss", ring_l, (yb + yt) // 2)
    return cl, pitch, lane


def dummies_for(ncols, nrows):
    segs = [(r, -1, ncols + 2, "vss", "vss", "vss") for r in (-1, nrows)]
    return segs + [(r, c, 1, "vss", "vss", "vss") for r in range(nrows) for c in (-1, ncols)]


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core_array.gds"
    cl, pitch, lane = build()
    write(cl, out)
    b = cl.cell.bounding_box()
    print(f"{out}: {b[1][0] - b[0][0]:.2f} x {b[1][1] - b[0][1]:.2f} um, row pitch {pitch / 1000} um")
