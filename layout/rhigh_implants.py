# rhigh_implants.py -- the layers of the kit's rhigh that Magic's GDS lacks
# (KLayout is the tool; run by the driver, ::sp::layout::rhigh_implants):
#   klayout -b -r layout/rhigh_implants.py -rd gds=IN.gds -rd out=OUT.gds \
#           -rd rhigh=CELL,CELL,...
#
# The kit recognises rhigh where PolyRes (128/0), EXTBlock (111/0), pSD
# (14/0), nSD (7/0) and SalBlock (28/0) overlap (KLayout LVS
# res_derivations.lvs; DRC Rhi.a-f of sg13g2_maximal.drc); its PCell
# (sg13g2_pycell_lib/ihp/rhigh_code.py) draws pSD, nSD and EXTBlock as one
# rectangle, the resistor's GatPoly (heads and body) grown by Rhi_c =
# Rppd_b = 0.18 um.  Magic's GDS style (ihp-sg13g2-cifout.tech) asks for the
# same (NSD and EXTBLOCK: bloat-all of xres into poly, grow 0.18), but Magic
# 8.3.629 writes only the first bloat-all of the style over those tiles (PSD)
# and neither NSD nor EXTBLOCK (docs/layout.md "Resistors as fabricated").
#
# For every cell named in `rhigh` (the cells whose Magic database holds the
# xres type, found by the driver in the .mag files) this adds to the cell
#   nSD = EXTBlock = (PolyRes + the GatPoly touching it) grown by 0.18 um,
# after checking that the cell's own pSD over the resistor is exactly that
# shape (so nSD is identical to pSD, rule Rhi.b).  A PolyRes shape in any
# other cell is an error (a resistor this step does not know).
#
# Output: RESULT lines (rhigh_cells, rhigh_instances, fixed_instances, gds),
# or "RESULT error TEXT" and exit code 1.
# Threads: flat Region booleans of single cells (no tiling, no deep mode):
# single-threaded.
import sys
import pya

POLYRES, GATPOLY, PSD, NSD, EXTB = (128, 0), (5, 0), (14, 0), (7, 0), (111, 0)
ENC_UM = 0.18   # Rhi_c (= Rppd_b) of sg13g2_tech.json, the PCell's psdover


def fail(msg):
    print("RESULT error %s" % msg)
    sys.stdout.flush()
    sys.exit(1)


ly = pya.Layout()
ly.read(gds)
names = [n for n in globals().get("rhigh", "").split(",") if n]
enc = int(round(ENC_UM / ly.dbu))


def layer(ld):
    return ly.layer(ld[0], ld[1])


lpolyres, lgat, lpsd, lnsd, lext = (layer(x) for x in (POLYRES, GATPOLY, PSD, NSD, EXTB))

rcells = {}
for n in names:
    c = ly.cell(n)
    if c is None:
        fail("rhigh cell %s (Magic database) is not in %s" % (n, gds))
    if c.shapes(lpolyres).is_empty():
        fail("rhigh cell %s has no PolyRes (128/0) shape" % n)
    if c.child_cells() != 0:
        fail("rhigh cell %s has subcells (a kit device cell has none)" % n)
    rcells[c.cell_index()] = c
for c in ly.each_cell():
    if not c.shapes(lpolyres).is_empty() and c.cell_index() not in rcells:
        fail("PolyRes (128/0) in cell %s, which Magic's database does not hold as rhigh (xres)" % c.name)

# instances of every cell in the whole tree (flat count)
top = ly.top_cells()
if len(top) != 1:
    fail("%d top cells in %s" % (len(top), gds))
top = top[0]
count = {}
it = top.begin_instances_rec()
while not it.at_end():
    ci = it.inst_cell().cell_index()
    count[ci] = count.get(ci, 0) + 1
    it.next()

ncells = 0
ninst = 0
for ci, c in rcells.items():
    if count.get(ci, 0) == 0:
        continue
    body = pya.Region(c.shapes(lpolyres))
    dev = (body + pya.Region(c.shapes(lgat)).interacting(body)).merged()
    grown = dev.sized(enc)
    psd = pya.Region(c.shapes(lpsd)).interacting(body).merged()
    if not (psd ^ grown).is_empty():
        fail("pSD of rhigh cell %s is not its poly grown by %.2f um (Magic's PSD rule): "
             "nSD would not be identical to pSD" % (c.name, ENC_UM))
    for ld, li in ((NSD, lnsd), (EXTB, lext)):
        have = pya.Region(c.shapes(li))
        if not have.is_empty():
            fail("rhigh cell %s already has %d/%d shapes" % (c.name, ld[0], ld[1]))
    c.shapes(lnsd).insert(grown)
    c.shapes(lext).insert(grown)
    ncells += 1
    ninst += count[ci]

opt = pya.SaveLayoutOptions()
opt.format = "GDS2"
ly.write(out, opt)
print("RESULT rhigh_cells %d" % ncells)
print("RESULT rhigh_instances %d" % ninst)
print("RESULT fixed_instances %d" % ninst)
print("RESULT gds %s" % out)
