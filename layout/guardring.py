# guardring.py -- guard-ring check (KLayout is the tool; run by the driver):
#   klayout -b -r layout/guardring.py -rd gds=CELL.gds -rd cell=NAME \
#           -rd rings="p:SUB:nwell,diff n:VDD:..."
#
# For each ring spec  TYPE:NET:WHAT
#   TYPE  p = substrate-tap ring (Activ and pSD outside NWell),
#         n = n-well-tap ring (Activ without pSD inside NWell)
#   NET   the net the ring must be tied to (a pin/label name)
#   WHAT  what the ring must enclose: nwell (every NWell polygon not part of
#         the ring itself), diff (every Activ polygon not part of the ring),
#         or a comma list of both; nwell@CELL / diff@CELL: only the shapes
#         drawn in cell CELL itself (e.g. the stack's cell s4x4 inside the
#         central block, or the top cell's own).
# the check proves, and prints one RESULT line per item:
#   closed     some merged polygon of tap diffusion has a hole (a closed ring)
#   encloses   every shape of WHAT lies inside the hole of one such ring
#   contacted  every point of the ring is within 3 um of a contact (LU.c1/
#              LU.d1: at most 6 um of tie without a contact) and the ring is
#              covered by Metal1 over its whole length
#   net        the ring's net (connectivity Activ-Cont-Metal1-...-TopMetal2,
#              named by the pin labels) carries the name NET
# Last line: RESULT guard pass|fail.  The driver turns it into the exit code.
# Threads: the Region booleans here are flat (single-threaded); the netlist
# extraction gets an explicit thread count of 1 (LayoutToNetlist.threads).
import sys
import pya

L = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25),
        "m5": (67, 25), "tm1": (126, 25), "tm2": (134, 25)}

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell) if "cell" in globals() else ly.top_cell()
if top is None:
    print("RESULT error no_cell_%s" % cell)
    print("RESULT guard fail")
    raise SystemExit(0)
dbu = ly.dbu


def region(name, only=None):
    li = ly.find_layer(*L[name])
    if li is None:
        return pya.Region()
    it = top.begin_shapes_rec(li)
    if only is not None:
        # the shapes of cell 'only' alone (every instance of it under top)
        c = ly.cell(only)
        if c is None:
            return pya.Region()
        it.unselect_all_cells()
        it.select_cells([c.cell_index()])
    return pya.Region(it).merged()


act, psd, nw, cont, m1 = (region(n) for n in ("activ", "psd", "nwell", "cont", "m1"))
ptap = (act & psd) - nw
ntap = (act - psd) & nw

# connectivity for the net check
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
l2n.threads = 1
lay = {}
for n, (a, b) in L.items():
    li = ly.find_layer(a, b)
    if li is None:
        li = ly.insert_layer(pya.LayerInfo(a, b))
    lay[n] = l2n.make_layer(li, n)
chain = ["activ", "cont", "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5",
         "tv1", "tm1", "tv2", "tm2"]
for n in chain:
    l2n.connect(lay[n])
for a, b in zip(chain, chain[1:]):
    l2n.connect(lay[a], lay[b])
for n, (a, b) in TEXT.items():
    li = ly.find_layer(a, b)
    if li is None:
        continue
    t = l2n.make_text_layer(li, n + "_txt")
    l2n.connect(lay[n], t)
l2n.extract_netlist()

ok = True
specs = rings.split() if "rings" in globals() else ["p:SUB:nwell,diff"]
for spec in specs:
    typ, net, what = spec.split(":")
    tap = ptap if typ == "p" else ntap
    closed = [p for p in tap.each() if p.holes() > 0]
    tag = "%s_%s" % (typ, net)
    print("RESULT %s_closed %d" % (tag, len(closed)))
    if not closed:
        ok = False
        print("RESULT %s_encloses 0" % tag)
        continue
    # the area inside each ring: its hull minus the ring
    inside = pya.Region()
    ringreg = pya.Region()
    for p in closed:
        hull = pya.Polygon(list(p.each_point_hull()))
        inside += pya.Region(hull) - pya.Region(p)
        ringreg += pya.Region(p)
    inside.merge()
    want = pya.Region()
    for w in what.split(","):
        w, _, only = w.partition("@")
        if w == "nwell":
            want += (region("nwell", only) if only else nw) - ringreg.sized(1)
        elif w == "diff":
            want += (region("activ", only) if only else act).not_interacting(ringreg)
    outside = want - inside
    n_out = outside.count()
    print("RESULT %s_encloses %d" % (tag, 1 if n_out == 0 and want.count() > 0 else 0))
    if n_out or want.count() == 0:
        ok = False
        for p in list(outside.each())[:5]:
            print("RESULT %s_outside %s" % (tag, p.bbox().to_dtype(dbu)))
    # contacts along the ring and Metal1 over it
    far = ringreg - cont.sized(int(round(3.0 / dbu)))
    bare = ringreg - m1
    print("RESULT %s_contacted %d" % (tag, 1 if far.is_empty() and bare.is_empty() else 0))
    if not far.is_empty() or not bare.is_empty():
        ok = False
    # the ring's net
    names = set()
    for p in closed:
        # a point on the ring itself: first hull vertex moved inside by 1 dbu
        pt = next(p.each_point_hull())
        for dx, dy in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
            q = pya.Point(pt.x + dx, pt.y + dy)
            if p.inside(q):
                n = l2n.probe_net(lay["activ"], q)
                if n is not None:
                    names.add(n.expanded_name())
                break
    hit = any(net in nm.split(",") or nm == net for nm in names)
    print("RESULT %s_net %d %s" % (tag, 1 if hit else 0, "|".join(sorted(names)) or "-"))
    if not hit:
        ok = False

print("RESULT guard %s" % ("pass" if ok else "fail"))
