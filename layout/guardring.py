# guardring.py -- guard-ring check (KLayout is the tool; run by the driver,
# ::sp::layout::guard):
#   klayout -b -r layout/guardring.py -rd gds=CELL.gds -rd cell=NAME \
#           -rd block=NAME -rd pitch=6.0 -rd rings="p:SUB:nwell,diff n:VDD:..."
#
# For each ring spec  TYPE:NET:WHAT[:NAME]
#   TYPE  p = substrate-tap ring (Activ and pSD outside NWell),
#         n = n-well-tap ring (Activ without pSD inside NWell)
#   NET   the pin whose net the ring must be on
#   WHAT  what the ring must enclose, a comma list of: nwell (every NWell
#         polygon not part of the ring itself), diff (every Activ polygon not
#         part of the ring), ndiff (n+ Activ outside NWell: nMOS source and
#         drain), pdiff (p+ Activ inside NWell: pMOS source and drain, diode
#         anodes); WHAT@CELL: only the shapes drawn in cell CELL itself (e.g.
#         the stack's cell s4x4 inside the central block); WHAT=P1+P2: only
#         the diffusions one of whose pieces (Activ without GatPoly) is on
#         the net of pin P1 or P2 (the MOS tied to those pins: the mux's
#         switches, tied to pads, and not its gate drivers).
#   NAME  optional, tells two specs of one TYPE and NET apart (tag, messages)
# A ring of the spec is a merged polygon of its tap type with a hole round
# some of WHAT; a block may have several (the clamp: one per MOS).  What the
# check proves, one RESULT line per item (TAG = TYPE_NET, with _K for the
# K-th ring of a spec with more than one):
#   closed     every shape of WHAT lies in the hole of a closed ring; a tap
#              polygon that would enclose them but has no hole is named with
#              the gap in it (the part of its bounding frame the tap leaves
#              open)
#   contacts   along the ring's own length: every Cont inside the ring's tap
#              and under Metal1, projected onto the ring's centre line (the
#              ring's outer edge moved in by half its width); the longest
#              spacing between two neighbouring contacts along that line,
#              centre to centre, must not exceed PITCH (6 um: docs/layout.md
#              "The guard-ring check"); its place is named
#   metal1     Metal1 covers the whole ring
#   net        the ring's net, from KLayout's netlist extraction of the drawn
#              conductors (Activ without GatPoly, Cont, Metal1..TopMetal2 and
#              their vias; no text joins or names a net), is the net of the
#              top cell's pin NET and of no other pin of the top cell (pins:
#              the top cell's own texts on the metals' text layers, each
#              probed on its metal; a subcell's labels are not the block's
#              pins); the pins found on it are named
# Every failure is a line "RESULT fail BLOCK ring SPEC ...: ITEM: why".
# An input that cannot be read (no GDS, a GDS KLayout cannot read, no such
# cell, a ring spec or pitch that does not parse) is a line
# "RESULT error BLOCK: ..." and a failure.  Last line: RESULT guard pass|fail;
# the driver turns it into the exit code, and a run without it fails.
# Threads: the Region booleans here are flat (single-threaded); the netlist
# extraction gets an explicit thread count of 1 (LayoutToNetlist.threads).
import math
import os
import sys
import pya

L = {
    "activ": (1, 0), "gatpoly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25),
        "m5": (67, 25), "tm1": (126, 25), "tm2": (134, 25)}
CHAIN = ["activ", "cont", "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5",
         "tv1", "tm1", "tv2", "tm2"]

g = globals()
BLOCK = g.get("block") or g.get("cell") or "?"


def error(msg):
    print("RESULT error %s: %s" % (BLOCK, msg))
    print("RESULT guard fail")
    sys.stdout.flush()
    raise SystemExit(0)


# ---------------------------------------------------------------- the inputs
if "gds" not in g or not gds:
    error("no GDS given (-rd gds=FILE)")
if not os.path.isfile(gds):
    error("no GDS file %s" % gds)
ly = pya.Layout()
try:
    ly.read(gds)
except Exception as e:  # a GDS KLayout cannot read is a failure, not a pass
    error("cannot read the GDS %s: %s" % (gds, str(e).splitlines()[0] if str(e) else type(e).__name__))
if "cell" in g and cell:
    top = ly.cell(cell)
    if top is None:
        error("no cell %s in %s" % (cell, gds))
else:
    top = ly.top_cell()
    if top is None:
        error("no top cell in %s" % gds)
dbu = ly.dbu
try:
    PITCH = float(g.get("pitch", "6.0"))
    if not PITCH > 0:
        raise ValueError
except ValueError:
    error("pitch '%s' is not a positive number (um)" % g.get("pitch"))
SPECS = []
for spec in (g.get("rings") or "").split():
    parts = spec.split(":")
    if len(parts) == 3:
        parts.append("")
    if len(parts) != 4 or parts[0] not in ("p", "n") or not parts[1] or not parts[2]:
        error("ring spec '%s' does not parse (TYPE:NET:WHAT[:NAME], TYPE p or n)" % spec)
    for w in parts[2].split(","):
        if w.partition("=")[0].partition("@")[0] not in ("nwell", "diff", "ndiff", "pdiff"):
            error("ring spec '%s': '%s' is not nwell, diff, ndiff or pdiff" % (spec, w))
    SPECS.append(parts)
if not SPECS:
    error("no ring spec given (-rd rings=\"TYPE:NET:WHAT ...\")")


def region(name, only=None, merged=True):
    li = ly.find_layer(*L[name])
    if li is None:
        return pya.Region()
    it = top.begin_shapes_rec(li)
    if only is not None:
        # the shapes of cell 'only' alone (every instance of it under top)
        c = ly.cell(only)
        if c is None:
            error("no cell %s in %s (ring spec)" % (only, gds))
        it.unselect_all_cells()
        it.select_cells([c.cell_index()])
    r = pya.Region(it)
    return r.merged() if merged else r


def um(v):
    return v * dbu


def box_um(b):
    return "(%.2f, %.2f)-(%.2f, %.2f) um" % (um(b.left), um(b.bottom), um(b.right), um(b.top))


def pt_um(p):
    return "(%.2f, %.2f)" % (um(p.x), um(p.y))


act, psd, nw, m1 = (region(n) for n in ("activ", "psd", "nwell", "m1"))
cuts = region("cont", merged=False)
ptap = (act & psd) - nw
ntap = (act - psd) & nw

# ---------------------------------------------------------------- connectivity
# extraction of the drawn conductors through the cell hierarchy; no text
# layer is attached: a label neither joins nor names a net
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
l2n.threads = 1
lay = {}
for n in L:
    li = ly.find_layer(*L[n])
    if li is None:
        li = ly.insert_layer(pya.LayerInfo(*L[n]))
    lay[n] = l2n.make_layer(li, n + "_drawn")
# source/drain diffusion is Activ without the gate: a MOS channel joins no nets
lay["activ"] = lay["activ"] - lay["gatpoly"]
l2n.register(lay["activ"], "activ")
for n in CHAIN:
    l2n.connect(lay[n])
for a, b in zip(CHAIN, CHAIN[1:]):
    l2n.connect(lay[a], lay[b])
try:
    l2n.extract_netlist()
except Exception as e:
    error("netlist extraction failed: %s" % e)


def netkey(net):
    """A net's identity: the extraction keeps a net in the topmost circuit
    it reaches (probe_net), so its circuit and its id within it."""
    return None if net is None else (net.circuit().name, net.cluster_id)


# the top cell's pins: its own texts on the metals' text layers (its ports
# and net names; a subcell's labels are not the block's), each probed on its
# metal (a text on no metal is named as such)
PINS = []      # (name, metal, point, netkey or None)
for n, (a, b) in TEXT.items():
    li = ly.find_layer(a, b)
    if li is None:
        continue
    for s in top.shapes(li).each():
        if not s.is_text():
            continue
        t = s.text
        p = pya.Point(t.x, t.y)
        net = l2n.probe_net(lay[n], p)
        PINS.append((t.string, n, p, netkey(net)))
for name, n, p, cid in PINS:
    if cid is None:
        print("RESULT pin_off_metal %s on %s at %s" % (name, n, pt_um(p)))


# ---------------------------------------------------------------- geometry
def frame_of(poly):
    """The ring's width and its centre line (a closed list of points)."""
    hull = pya.Polygon(list(poly.each_point_hull()))
    pin = sum(pya.Polygon(list(poly.each_point_hole(h))).perimeter() for h in range(poly.holes()))
    w = 2.0 * poly.area() / (hull.perimeter() + pin)
    mid = pya.Region(hull).sized(-int(round(w / 2.0)))
    pts = []
    best = None
    for q in mid.each():
        if best is None or q.area() > best.area():
            best = q
    if best is not None:
        pts = list(best.each_point_hull())
    return w, pts


def centre_line_param(pts):
    """Cumulative lengths along the closed centre line."""
    segs = []
    s = 0.0
    for i in range(len(pts)):
        a, b = pts[i], pts[(i + 1) % len(pts)]
        ln = math.hypot(b.x - a.x, b.y - a.y)
        segs.append((a, b, s, ln))
        s += ln
    return segs, s


def project(segs, x, y):
    """Parameter along the centre line of the point nearest (x, y)."""
    best = None
    for a, b, s0, ln in segs:
        if ln == 0:
            continue
        t = ((x - a.x) * (b.x - a.x) + (y - a.y) * (b.y - a.y)) / (ln * ln)
        t = min(1.0, max(0.0, t))
        px, py = a.x + t * (b.x - a.x), a.y + t * (b.y - a.y)
        d = math.hypot(x - px, y - py)
        if best is None or d < best[0]:
            best = (d, s0 + t * ln)
    return best[1]


def point_at(segs, s):
    for a, b, s0, ln in segs:
        if s0 <= s <= s0 + ln and ln > 0:
            t = (s - s0) / ln
            return pya.Point(int(round(a.x + t * (b.x - a.x))), int(round(a.y + t * (b.y - a.y))))
    a = segs[0][0]
    return pya.Point(a.x, a.y)


def gap_of(poly):
    """The part of an open ring's bounding frame its tap leaves open."""
    bb = poly.bbox()
    w = 2.0 * poly.area() / max(1, poly.perimeter())
    frame = pya.Region(bb) - pya.Region(bb).sized(-int(round(w)))
    return (frame - pya.Region(poly)).merged()


def tied_to(reg, names):
    """The polygons of reg one of whose pieces without GatPoly lies on the
    net of one of the pins names."""
    keys = {cid for nm, n, p, cid in PINS if nm in names and cid is not None}
    gate = region("gatpoly")
    out = pya.Region()
    for poly in reg.each():
        for piece in (pya.Region(poly) - gate).each():
            c = piece.decompose_trapezoids()[0].bbox().center()
            if netkey(l2n.probe_net(lay["activ"], c)) in keys:
                out.insert(poly)
                break
    return out


# ---------------------------------------------------------------- the rings
ok = True


def fail(what, msg):
    global ok
    ok = False
    print("RESULT fail %s ring %s: %s" % (BLOCK, what, msg))


for typ, net, what, sname in SPECS:
    tap = ptap if typ == "p" else ntap
    label = "%s:%s" % (typ, net) + (" (%s)" % sname if sname else "")
    tag = "%s_%s" % (typ, net) + ("_%s" % sname if sname else "")
    # the closed polygons of the tap: a shape that is part of one (or, for
    # an n-well, lies under one) is no shape to enclose
    closedtap = pya.Region()
    for p in tap.each():
        if p.holes() > 0:
            closedtap.insert(p)
    want = pya.Region()
    for w in what.split(","):
        w, _, tied = w.partition("=")
        w, _, only = w.partition("@")
        only = only or None
        a = region("activ", only)
        if w == "nwell":
            r = region("nwell", only) - closedtap.sized(1)
        elif w == "diff":
            r = a.not_interacting(closedtap)
        elif w == "ndiff":
            r = ((a - psd) - nw).not_interacting(closedtap)
        else:
            r = ((a & psd) & nw).not_interacting(closedtap)
        if tied:
            r = tied_to(r, tied.split("+"))
            if r.is_empty():
                fail(label, "closed: no diffusion of %s is on the net of %s" % (w, ", ".join(tied.split("+"))))
        want += r
    want = want.merged()
    rings = []
    for p in tap.each():
        if p.holes() == 0:
            continue
        hull = pya.Region(pya.Polygon(list(p.each_point_hull())))
        hole = (hull - pya.Region(p)).merged()
        if not (want & hole).is_empty():
            rings.append((p, hole))
    holes = pya.Region()
    for p, h in rings:
        holes += h
    outside = (want - holes).merged()
    # closed: every shape to enclose sits in the hole of a closed ring
    n_out = outside.count()
    if want.is_empty():
        print("RESULT %s_closed 0" % tag)
        fail(label, "closed: nothing of %s to enclose in %s (the spec names no drawn shape)" % (what, BLOCK))
        continue
    print("RESULT %s_closed %d rings %d" % (tag, 1 if n_out == 0 else 0, len(rings)))
    if n_out:
        named = False
        for p in tap.each():
            if p.holes() > 0 or not pya.Region(p.bbox()).interacting(outside).count():
                continue
            gap = gap_of(p)
            if gap.is_empty():
                continue
            big = max(gap.each(), key=lambda q: q.area())
            fail(label, "closed: not closed: a gap in the %s tap at %s (the tap round %s at %s has no hole)"
                 % ("p+" if typ == "p" else "n+", box_um(big.bbox()), what, box_um(p.bbox())))
            named = True
        first = list(outside.each())[0].bbox()
        if not named:
            fail(label, "closed: no ring round %d shape(s) of %s, the first at %s" % (n_out, what, box_um(first)))
    # each ring on its own
    for k, (p, hole) in enumerate(rings):
        rtag = tag if len(rings) == 1 else "%s_%d" % (tag, k + 1)
        rname = "%s at %s" % (label, box_um(p.bbox()))
        ringreg = pya.Region(p)
        # contacts along the ring's own length
        w, pts = frame_of(p)
        segs, length = centre_line_param(pts)
        cin = cuts.inside(ringreg).inside(m1)
        ss = sorted(project(segs, c.bbox().center().x, c.bbox().center().y) for c in cin.each())
        if not ss:
            longest, s1, s2 = length, 0.0, length
        else:
            longest, s1, s2 = -1.0, 0.0, 0.0
            for i, s in enumerate(ss):
                nxt = ss[i + 1] if i + 1 < len(ss) else ss[0] + length
                if nxt - s > longest:
                    longest, s1, s2 = nxt - s, s, nxt
        a, b = point_at(segs, s1 % length), point_at(segs, s2 % length)
        cok = um(longest) <= PITCH + 1e-6
        print("RESULT %s_contacts %d longest %.2f um (pitch %.2f um), %d contacts over %.2f um of ring, width %.2f um"
              % (rtag, 1 if cok else 0, um(longest), PITCH, len(ss), um(length), um(w)))
        if not cok:
            where = ("no contact on the ring" if not ss else
                     "from %s to %s um" % (pt_um(a), pt_um(b)))
            fail(rname, "contacts: %.2f um of ring without a contact (longest spacing along the ring, "
                 "centre to centre) %s; pitch %.2f um" % (um(longest), where, PITCH))
        # Metal1 over the whole ring
        bare = (ringreg - m1).merged()
        print("RESULT %s_metal1 %d" % (rtag, 1 if bare.is_empty() else 0))
        if not bare.is_empty():
            big = max(bare.each(), key=lambda q: q.area())
            fail(rname, "metal1: the ring is not covered by Metal1 at %s" % box_um(big.bbox()))
        # the ring's net through the drawn conductors
        q = None
        for e in p.each_edge():
            # a point just inside the ring, next to the middle of its first edge
            mx, my = (e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2
            for dx, dy in ((1, 1), (1, -1), (-1, 1), (-1, -1), (0, 1), (0, -1), (1, 0), (-1, 0)):
                c = pya.Point(mx + dx, my + dy)
                if p.inside(c):
                    q = c
                    break
            if q is not None:
                break
        rnet = l2n.probe_net(lay["activ"], q) if q is not None else None
        if rnet is None:
            print("RESULT %s_net 0 -" % rtag)
            fail(rname, "net: the ring's Activ is on no extracted net (probed at %s)" % (pt_um(q) if q else "-"))
            continue
        rkey = netkey(rnet)
        on = sorted({nm for nm, n, pp, cid in PINS if cid == rkey})
        onring = sorted({nm for nm, n, pp, cid in PINS if cid == rkey and p.inside(pp)})
        nok = on == [net]
        note = " (pin%s %s on the ring itself)" % ("s" if len(onring) > 1 else "", ", ".join(onring)) if onring else ""
        print("RESULT %s_net %d %s%s" % (rtag, 1 if nok else 0, "|".join(on) or "-", note))
        if not nok:
            if not on:
                fail(rname, "net: the ring reaches no pin of %s through drawn conductors (expected %s)" % (BLOCK, net))
            elif net not in on:
                fail(rname, "net: the ring is on the net of %s, not %s" % (", ".join(on), net))
            else:
                fail(rname, "net: the ring is on the net of %s: tied to %s besides %s"
                     % (", ".join(on), ", ".join(x for x in on if x != net), net))

print("RESULT guard %s" % ("pass" if ok else "fail"))
