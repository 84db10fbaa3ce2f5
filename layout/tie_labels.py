# tie_labels.py -- GDS step for the kit's substrate tie device ptap1
# (lib/kitlvs.tcl, ::sp::kitlvs::tie_labels): one text 'sub!' on the TEXT
# layer 63/0 on every Substrate (40/0) polygon of every cell that has none
# yet.  Magic writes 40/0 over its ptap type but cannot write TEXT 63/0.
# Rewrites the GDS in place (through a temporary file).  Single-threaded
# (flat Region merges of one layer per cell, no tiling, no deep mode).
#
#   python tie_labels.py FILE.gds   -> "RESULT tie_labels <added> <already>"
import os
import sys
import klayout.db as db


def main(path):
    ly = db.Layout()
    ly.read(path)
    sub = ly.find_layer(40, 0)
    added = have = 0
    if sub is not None:
        txt = ly.layer(63, 0)
        for c in ly.each_cell():
            r = db.Region(c.shapes(sub))
            if r.is_empty():
                continue
            r.merge()
            texts = [s.text for s in c.shapes(txt).each() if s.is_text() and s.text.string == "sub!"]
            for p in r.each():
                if any(p.inside(t.trans.disp.to_p()) for t in texts):
                    have += 1
                    continue
                # a point inside the polygon: the centre of its first trapezoid
                q = p.decompose_trapezoids()[0].bbox().center()
                c.shapes(txt).insert(db.Text("sub!", db.Trans(q.x, q.y)))
                added += 1
    if added:
        tmp = path + ".tmp.gds"
        ly.write(tmp)
        os.replace(tmp, path)
    print("RESULT tie_labels %d %d" % (added, have))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
