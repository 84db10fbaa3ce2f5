# DELIBERATE TEST BUG (issues 13, 45) -- a KLayout script that
# tests/clamp_layout.test runs on a COPY of the clamp's drawn GDS, never on
# the build's own.  The rhigh instance XR16 (GDS property 61, Magic's
# instance id: the trigger resistor's segment at node X) gets a private copy
# of its cell, "<cell>_nolayers", without nSD (7/0) and EXTBlock (111/0):
# the layers the GDS step (layout/rhigh_implants.py) adds and without which
# the kit's LVS does not see a rhigh.  Magic's database and netgen's LVS do
# not see the change; the kit's LVS must find one rhigh fewer and name R16.
#
#   klayout -b -r clamp_rnolayers.py -rd gds=COPY.gds
# The GDS is rewritten in place; exactly one instance XR16 of a cell with
# nSD and EXTBlock must be found, otherwise the script fails (exit 1) and
# writes nothing.
import os
import sys
import pya

NSD, EXTB = (7, 0), (111, 0)
NAME = "XR16"


def fail(msg):
    print("clamp_rnolayers.py: %s" % msg)
    sys.stdout.flush()
    sys.exit(1)


ly = pya.Layout()
ly.read(gds)
top = ly.top_cells()
if len(top) != 1:
    fail("%d top cells in %s" % (len(top), gds))
named = []
it = top[0].begin_instances_rec()
while not it.at_end():
    inst = it.current_inst_element().inst()
    if inst.property(61) == NAME:
        named.append((it.inst_cell(), inst))
    it.next()
if len(named) != 1:
    fail("instance %s: %d found (property 61), need exactly one" % (NAME, len(named)))
cell, inst = named[0]
lnsd, lext = ly.layer(*NSD), ly.layer(*EXTB)
if cell.shapes(lnsd).is_empty() or cell.shapes(lext).is_empty():
    fail("instance %s's cell %s has no nSD or no EXTBlock to take off" % (NAME, cell.name))
copy = ly.create_cell(cell.name + "_nolayers")
copy.copy_shapes(cell)
copy.shapes(lnsd).clear()
copy.shapes(lext).clear()
inst.cell_index = copy.cell_index()
opt = pya.SaveLayoutOptions()
opt.format = "GDS2"
ly.write(gds + ".new", opt)
os.replace(gds + ".new", gds)
print("planted: %s, %s on %s without nSD and EXTBlock" % (gds, NAME, copy.name))
