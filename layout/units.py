#-----------------------------------------------------------------------------------------------
# units.py   shared drawing of the leaves: kit layers, the unit rows, the MIM unit
#-----------------------------------------------------------------------------------------------
# The leaves are rows of identical units, as core_array is: nfet_01v8 W 1 L 4 or pfet_01v8 W 2
# L 8, gates vertical, one slot a unit, slots L + 0.85 um apart. Between two gates either a
# shared strip 0.85 um wide (inside a string) or a break (two contacted ends of 0.29 um and
# 0.27 um of field). Junctions as Magic extracts them: a shared strip gives each side 0.425 W um2
# and 0.85 + W um; a contacted end 0.29 W um2 and 0.58 + 2 W um (doc/notes.md 30).
# Every contact gets a met1 stub to its net's met2 track in the row; a net in several rows gets a
# met1 lane at a free x. NMOS rows carry a p+ tap strip above the diffusion, PMOS rows an n+ tap
# strip in one n-well over all of them; a p+ ring (vss) and n+ bars (vdd) close them. Lengths in
# nm, on the 5 nm grid. Used by every leaf's script; core_array.py takes the cell, contacts, unit
# segment, spans, packing, ring and writer, and keeps its own placement and switch column.
import datetime
import sys
import gdstk

#-----------------------------------------------------------------------------------------------
# kit layers (GDS layer, datatype): the kit's Magic tech file, section cifinput
#-----------------------------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI1, MCON = (93, 44), (94, 20), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
LBL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}


E_CON   = 290                      # contacted end: 0.06 + licon 0.17 + 0.06


class Dev:
    """a unit: its channel, its contacted ends and the slot pitch"""
    def __init__(self, kind, L, W, e_con=E_CON):
        self.kind, self.L, self.W, self.e_con = kind, L, W, e_con
        self.px = L + 850

NU = Dev("n", 4000, 1000)          # nfet_01v8 W 1 L 4: the NMOS unit of every block
PU = Dev("p", 8000, 2000)          # pfet_01v8 W 2 L 8: the PMOS unit

STRIP   = 850                      # gate to gate
ENDCAP  = 150                      # poly past diffusion (poly.8 0.13)
TRACK0  = -200                     # lowest met2 track, from the diffusion's bottom
TRACK_P = 400                      # met2 track pitch: 0.26 wide, 0.14 apart


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.box = {}

    def rect(self, layer, x0, y0, x1, y1):
        assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), "off the 5 nm grid"
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))
        b = self.box.get(layer, [x0, y0, x1, y1])
        self.box[layer] = [min(b[0], x0), min(b[1], y0), max(b[2], x1), max(b[3], y1)]

    def sq(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        lb = LBL[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=lb[0], texttype=lb[1]))


def diff_contact(cl, x, ys):
    """licons on diffusion at x, li1 over them, mcons at the ends; returns the met1 span"""
    for y in ys:
        cl.sq(LICON, x, y, 85)
    cl.rect(LI1, x - 85, ys[0] - 165, x + 85, ys[-1] + 165)
    for y in (ys[0], ys[-1]):
        cl.sq(MCON, x, y, 85)
    return ys[0] - 145, ys[-1] + 145


def gate_contact(cl, x, y):
    cl.sq(LICON, x, y, 85)
    cl.sq(LI1, x, y, 165)
    cl.sq(MCON, x, y, 85)
    return y - 145, y + 145


def via1(cl, x, y):
    cl.sq(VIA1, x, y, 75)


def via2(cl, x, y):
    """via2 0.2 um, met2 and met3 pads around it"""
    cl.sq(VIA2, x, y, 100)
    cl.sq(MET2, x, y, 185)
    cl.sq(MET3, x, y, 165)


def via3(cl, x, y):
    """via3 0.2 um: metal3 0.09 um around it (via3.5), metal4 0.065 um"""
    cl.sq(VIA3, x, y, 100)
    cl.sq(MET3, x, y, 190)
    cl.sq(MET4, x, y, 165)


#-----------------------------------------------------------------------------------------------
# a row of units
#-----------------------------------------------------------------------------------------------
def xg(dev, c, x0=0):
    """left edge of the gate in column c"""
    return x0 + c * dev.px


def contact_ys(dev, y0):
    n = (dev.W - 320) // 340 + 1
    first = y0 + (dev.W - 340 * (n - 1)) // 2
    return [first + 340 * k for k in range(n)]


def draw_segment(cl, dev, y0, seg, terms, x0=0):
    """a string of n units from column c0: drain at the left end, source at the right; a
    segment whose gate, drain and source are one net is a dummy with every strip tied"""
    r, c0, n, gate, dn, sn = seg
    xa, xb = xg(dev, c0, x0), xg(dev, c0 + n - 1, x0) + dev.L
    bar = (y0 + dev.W + 200, y0 + dev.W + 570)
    e = dev.e_con
    cl.rect(DIFF, xa - e, y0, xb + e, y0 + dev.W)
    cl.rect(POLY, xa, bar[0], xb, bar[1])
    cl.rect(NPC, xa, bar[0], xb, bar[1])
    strip = {0: dn, n: sn}
    if gate == dn == sn:
        strip = {k: gate for k in range(n + 1)}
    for k in range(n):
        g = xg(dev, c0 + k, x0)
        cl.rect(POLY, g, y0 - ENDCAP, g + dev.L, bar[0])
        terms.append((r, g + dev.L // 2, gate_contact(cl, g + dev.L // 2, y0 + dev.W + 385), gate))
    for k, net in strip.items():
        x = xa - e // 2 if k == 0 else xb + e // 2 if k == n else \
            xg(dev, c0 + k, x0) - STRIP // 2
        terms.append((r, x, diff_contact(cl, x, contact_ys(dev, y0)), net))


def spans(terms, lane, rails):
    """x extent of each row's met2 track {(row, net): [x0, x1]}: its terminals and its lane; a
    rail net ({net: (x0, x1)}) runs from bar to bar"""
    span = {}
    for r, x, _, net in terms:
        b = span.setdefault((r, net), [x, x])
        b[0], b[1] = min(b[0], x), max(b[1], x)
    for (r, net), b in span.items():
        if net in lane:
            b[0], b[1] = min(b[0], lane[net]), max(b[1], lane[net])
        if net in rails:
            b[0], b[1] = rails[net]
    return span


def pack(intervals):
    """left-edge packing of (x0, x1, net) on the fewest tracks; returns {net: track}"""
    ends, track = [], {}
    for x0, x1, net in sorted(intervals):
        k = next((i for i, e in enumerate(ends) if e + 300 <= x0), len(ends))
        ends[k:k + 1] = [x1]
        track[net] = k
    return track, len(ends)


def draw_rows(name, kinds, segments, ports, x0s=None, gap_kind=2000, quiet=(), well_h=0):
    """kinds: {row: NU or PU}, rows numbered from the bottom, NMOS rows below PMOS rows;
    segments: (row, column, units, gate, drain, source); ports: (net, row, side) brought out
    on met2 past the ring, side "L" or "R". x0s: {row: x offset of column 0}. quiet: nets
    whose met2 track gets an empty track on each side (a high-impedance node kept 0.54 um
    from its neighbours, not 0.14 um: a fifth of the coupling). well_h: the least height of the
    n-well from its bottom edge, y0 of the lowest PMOS row less 1.1 um (a MIM over it). Returns the
    cell, {row: y0} and the met2 track heights {(row, net): y} for straps drawn by the caller."""
    x0s = x0s or {}
    rows = sorted(kinds)
    has_n = any(d.kind == "n" for d in kinds.values())
    has_p = any(d.kind == "p" for d in kinds.values())

    # terminals at a provisional row origin: every row's nets and x spans
    probe = Cell("probe")
    terms = []
    for s in segments:
        draw_segment(probe, kinds[s[0]], 0, s, terms, x0s.get(s[0], 0))
    dbox = probe.box[DIFF]
    nbar_l, nbar_r = dbox[0] - 900, dbox[2] + 900               # n+ bars, inside the well
    ring_l, ring_r = (nbar_l - 1900, nbar_r + 1900) if has_p else (dbox[0] - 1000, dbox[2] + 1000)
    edge = {"L": ring_l - 1200, "R": ring_r + 1200}
    rows_of = {}
    for r, x, _, net in terms:
        rows_of.setdefault(net, set()).add(r)

    # lanes: nets in several rows, a free x near the mean of its terminals, clear of every
    # stub in the rows that the lane crosses
    lane = {}
    for net in sorted(n for n, rs in rows_of.items() if len(rs) > 1 and n not in ("vss", "vdd")):
        lo, hi = min(rows_of[net]), max(rows_of[net])
        busy = [x for r, x, _, n in terms if lo <= r <= hi] + list(lane.values())
        xs = [x for _, x, _, n in terms if n == net]
        mean = sum(xs) // len(xs)
        cands = range(dbox[0] + 300, dbox[2] - 299, 50)
        free = [v for v in cands if all(abs(v - b) >= 400 for b in busy)]
        lane[net] = min(free, key=lambda v: (abs(v - mean), v))

    # met2 tracks of every row
    span = spans(terms, lane, {"vss": (ring_l, ring_r), "vdd": (nbar_l, nbar_r)})
    for net, r, side in ports:
        b = span.setdefault((r, net), [lane.get(net, edge[side])] * 2)
        b[0], b[1] = min(b[0], edge[side]), max(b[1], edge[side])
    tracks, ntr = {}, {}
    for r in rows:
        t, n = pack([(b[0] - 200, b[1] + 200, net) for (rr, net), b in span.items() if rr == r])
        qk = {k for net, k in t.items() if net in quiet}
        move = {k: k + 2 * len([q for q in qk if q < k]) + (k in qk) for k in range(n)}
        t, n = {net: move[k] for net, k in t.items()}, n + 2 * len(qk)
        tracks.update({(r, net): k for net, k in t.items()})
        ntr[r] = max(n, 1)

    # row origins from the bottom: tracks, the row, its bar and its tap strip
    y0, y = {}, 1000
    for i, r in enumerate(rows):
        if i and kinds[r].kind != kinds[rows[i - 1]].kind:
            y += gap_kind
        y0[r] = y
        d = kinds[r]
        top = max(y + d.W + 545, y + TRACK0 + TRACK_P * (ntr[r] - 1) + 160)
        tap_top = y + d.W + 1200 + 410
        y = max(top + 140 + 360, tap_top + 300)
        y = -(-y // 10) * 10

    cl = Cell(name)
    terms = []
    for s in segments:
        draw_segment(cl, kinds[s[0]], y0[s[0]], s, terms, x0s.get(s[0], 0))
    ty = {k: y0[k[0]] + TRACK0 + TRACK_P * t for k, t in tracks.items()}
    for r, x, (m0, m1), net in terms:
        yt = ty[(r, net)]
        cl.rect(MET1, x - 130, min(m0, yt - 160), x + 130, max(m1, yt + 160))
        via1(cl, x, yt)
    for (r, net), b in span.items():
        yt = ty[(r, net)]
        cl.rect(MET2, b[0] - 200, yt - 130, b[1] + 200, yt + 130)
        ends = (ring_l, ring_r) if net == "vss" else (nbar_l, nbar_r) if net == "vdd" else ()
        for x in ends:
            via1(cl, x, yt)
    for net, x in lane.items():
        ys = [ty[(r, net)] for r in rows if (r, net) in ty]
        cl.rect(MET1, x - 130, min(ys) - 160, x + 130, max(ys) + 160)
        for yy in ys:
            via1(cl, x, yy)
    for net, r, side in ports:
        cl.label(MET2, net, edge[side], ty[(r, net)])

    # implants and tap strips (LU.2: diffusion within 15 um of a tap of the other kind)
    db = cl.box[DIFF]
    pys = [y0[r] for r in rows if kinds[r].kind == "p"]
    for r in rows:
        d, yr = kinds[r], y0[r]
        ty0 = yr + d.W + 1200
        impl, timpl = (NSDM, PSDM) if d.kind == "n" else (PSDM, NSDM)
        tl, tr = (ring_l, ring_r) if d.kind == "n" else (nbar_l, nbar_r)
        cl.rect(impl, db[0] - 125, yr - 125, db[2] + 125, yr + d.W + 125)
        cl.rect(TAP, tl, ty0, tr, ty0 + 410)
        cl.rect(LI1, tl, ty0, tr, ty0 + 410)
        cl.rect(timpl, tl, ty0 - 125, tr, ty0 + 535)
        for x in range(tl + 510, tr - 509, 510):
            cl.sq(LICON, x, ty0 + 205, 85)
    yb = min(y0.values()) - 900
    yt = max(y0[r] + kinds[r].W + 1610 for r in rows) + 400
    if has_p:
        pb = min(pys) - 700
        pt = max(y0[r] + kinds[r].W + 1610 for r in rows if kinds[r].kind == "p") + 300
        pt = max(pt, pb - 800 + well_h)
        for x in (nbar_l, nbar_r):
            for lay, h in ((TAP, 205), (LI1, 205), (MET1, 205)):
                cl.rect(lay, x - h, pb, x + h, pt)
            cl.rect(NSDM, x - 330, pb - 125, x + 330, pt + 125)     # nsd.5a: 0.125 past the tap
            for yy in range(pb + 300, pt - 299, 510):
                cl.sq(LICON, x, yy, 85)
                cl.sq(MCON, x, yy, 85)
        cl.rect(NWELL, nbar_l - 600, pb - 400, nbar_r + 600, pt + 400)
        cl.label(MET1, "vdd", nbar_l, (pb + pt) // 2)
        yt = max(yt, pt + 1300)                     # the ring 0.9 um clear of the well
        if not has_n:
            yb, yt = pb - 400, pt + 400
    if has_n:
        draw_ring(cl, ring_l, yb, ring_r, yt)
        cl.label(MET1, "vss", ring_l, (yb + yt) // 2)
    return cl, y0, ty, (ring_l, yb, ring_r, yt), lane


def draw_ring(cl, xl, yb, xr, yt):
    """p+ tap ring 0.41 um wide on the given centre lines, li1 and met1 over it"""
    for lay, h in ((TAP, 205), (LI1, 205), (MET1, 205), (PSDM, 330)):
        cl.rect(lay, xl - h, yb - h, xr + h, yb + h)
        cl.rect(lay, xl - h, yt - h, xr + h, yt + h)
        cl.rect(lay, xl - h, yb - h, xl + h, yt + h)
        cl.rect(lay, xr - h, yb - h, xr + h, yt + h)
    for y in (yb, yt):
        for x in range(xl + 510, xr - 509, 510):
            cl.sq(LICON, x, y, 85)
            cl.sq(MCON, x, y, 85)
    for x in (xl, xr):
        for y in range(yb + 510, yt - 509, 510):
            cl.sq(LICON, x, y, 85)
            cl.sq(MCON, x, y, 85)


#-----------------------------------------------------------------------------------------------
# MIM unit: cap_mim_m3_1, W x L of capm, met3 bottom plate, met4 top plate through via3
#-----------------------------------------------------------------------------------------------
def mim(cl, x, y, w, l):
    """capm from (x, y), w x l um; met3 plate 0.14 um around it (capm.3) and 1.0 um on the
    left for the bottom plate's via2 row; met4 over capm, via3 in a grid 0.2 um inside capm.
    Returns (bottom plate's via2 x, top plate's met4 box)."""
    W, L = w * 1000, l * 1000
    cl.rect(CAPM, x, y, x + W, y + L)
    cl.rect(MET3, x - 1140, y - 140, x + W + 140, y + L + 140)
    cl.rect(MET4, x, y, x + W, y + L)
    for vx in range(x + 400, x + W - 399, 800):
        for vy in range(y + 400, y + L - 399, 800):
            cl.sq(VIA3, vx, vy, 100)
    return x - 640, (x, y, x + W, y + L)


def write(cl, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cl.cell)
    lib.write_gds(path, timestamp=datetime.datetime(2024, 1, 1))


def main(build, name):
    """a leaf script's command line: build() written to argv[1] (default build/gds/NAME.gds)"""
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds"
    cl = build()
    write(cl, out)
    b = cl.cell.bounding_box()
    print(f"{out}: {b[1][0] - b[0][0]:.2f} x {b[1][1] - b[0][1]:.2f} um")
