"""The sizing study's plot: C at 2.4 GHz against the zap voltage at which
the HBM peak reaches the limit (issue 30 item 1).

usage: sizing_plot.py SIZING.tsv OUT.png CPAD_LIMIT_fF HBM_LIMIT_V
SIZING.tsv: the table 'tclsh stackpad sizing' writes (tab separated, one
line per sizing, view and wiring; columns named in stack/bench/sizing.tcl).
One point per sizing and wiring: x = zap_11v2_V (kV, the corner and
temperature of hbm_corner/hbm_temp_c), y = cpad_2g4_fF (the row's tub
model, the larger C, at its hot bound above 27 C: cpad_corner/cpad_temp_c);
each sizing's wired points are joined to its zero-wiring point (the
wiring's share, marked by marker shape and labelled R/C). The other tub
model's C is drawn as a hollow marker below each point. Lines: the cpad_2g4 limit and 2 kV. Prints RESULT lines: the
fitted fF per kV of the zero-wiring schematic points.
"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def num(x):
    try:
        return float(x)
    except ValueError:
        return float("nan")


def main(tsv, out, climit, vlimit):
    with open(tsv, newline="") as fh:
        rows = list(csv.DictReader(fh, delimiter="\t"))
    if not rows:
        raise SystemExit(f"{tsv}: no points")
    fig, ax = plt.subplots(figsize=(8.0, 5.6))
    xz = [num(r["zap_11v2_V"]) / 1000 for r in rows if num(r["zap_11v2_V"]) == num(r["zap_11v2_V"])]
    ax.set_xlim(min(xz + [2.0]) - 0.1, max(xz + [2.0]) + 0.1)
    wirings = sorted({(num(r["rwire_ohm"]), num(r["cwire_fF"]), r["view"]) for r in rows},
                     key=lambda w: (w[2] == "extracted", w[0], w[1]))
    markers = ["o", "s", "^", "D", "v", "P", "X"]
    mk = {w: markers[i % len(markers)] for i, w in enumerate(wirings)}
    sizings = list(dict.fromkeys(r["sizing"] for r in rows))
    colors = {s: f"C{i % 10}" for i, s in enumerate(sizings)}
    for s in sizings:
        # the bare schematic point first, then the lumped wiring, then the
        # extracted view: each line runs from the bare point to the wired ones
        pts = [r for r in rows if r["sizing"] == s]
        pts.sort(key=lambda r: (r["view"] == "extracted", num(r["rwire_ohm"]), num(r["cwire_fF"])))
        x = np.array([num(r["zap_11v2_V"]) / 1000 for r in pts])
        y = np.array([num(r["cpad_2g4_fF"]) for r in pts])
        ax.plot(x, y, "-", color=colors[s], lw=0.8, alpha=0.7)
        for r, xi, yi in zip(pts, x, y):
            w = (num(r["rwire_ohm"]), num(r["cwire_fF"]), r["view"])
            ax.plot(xi, yi, mk[w], color=colors[s], ms=6)
            ax.plot(xi, num(r["cpad_2g4_other_fF"]), mk[w], mfc="none", color=colors[s], ms=6, alpha=0.6)
        ax.annotate(s + ("" if pts[0]["view"] == "schematic" else " (ext)"), (x[0], y[0]),
                    textcoords="offset points", xytext=(4, -10), fontsize=7, color=colors[s])
    for w, m in mk.items():
        lab = ("extracted wiring" if w[2] == "extracted" else
               ("no wiring" if w[0] == 0 and w[1] == 0 else f"lumped wiring {w[0]:g} ohm, {w[1]:g} fF per string"))
        ax.plot([], [], m, color="k", label=lab)
    ax.plot([], [], "o", mfc="none", color="k", alpha=0.6,
            label=f"same point, C with the other tub model ({rows[0]['tub_other']})")
    # C per kV of the zero-wiring schematic points, each tub model
    z = [r for r in rows if r["view"] == "schematic" and num(r["rwire_ohm"]) == 0 and num(r["cwire_fF"]) == 0
         and num(r["zap_11v2_V"]) > 0]
    kpv = {}
    for col, tub in (("cpad_2g4_fF", rows[0]["tub_row"]), ("cpad_2g4_other_fF", rows[0]["tub_other"])):
        k = [num(r[col]) / (num(r["zap_11v2_V"]) / 1000) for r in z]
        if k:
            kpv[col] = k
            xs = np.array(ax.get_xlim())
            ax.plot(xs, np.mean(k) * xs, ":", color="grey" if col == "cpad_2g4_fF" else "silver", lw=1.0,
                    label=f"no wiring, {tub}: {np.mean(k):.1f} fF per kV ({min(k):.1f}..{max(k):.1f})")
    y0 = min(min(num(r["cpad_2g4_fF"]) for r in rows), climit) - 15
    ax.fill_between([2.0, ax.get_xlim()[1]], [y0, y0], [climit, climit], color="C2", alpha=0.06, lw=0,
                    label="both rows met (2 kV, C limit)")
    ytop = max(max(num(r["cpad_2g4_fF"]), num(r["cpad_2g4_other_fF"])) for r in rows)
    ax.set_ylim(y0, max(ytop, climit) + 10)
    ax.axhline(climit, color="C3", ls="--", lw=0.9, label=f"cpad_2g4 limit {climit:g} fF")
    ax.axvline(2.0, color="C4", ls="--", lw=0.9, label="2 kV (hbm_peak's zap)")
    r0 = rows[0]
    ax.set_xlabel(f"zap voltage at which the HBM peak reaches {vlimit:g} V [kV] "
                  f"({r0['hbm_corner']}, {r0['hbm_temp_c']} C)")
    ax.set_ylabel(f"C at 2.4 GHz [fF] ({r0['cpad_corner']}, {r0['cpad_temp_c']} C, hot bound, tub {r0['tub_row']})")
    ax.set_title("Four-series sizings: pad capacitance against HBM capability; "
                 "lines join each sizing's wiring points (the wiring's share)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6.5, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    # fF per kV of the zero-wiring schematic points (C / zap)
    for col, tag in (("cpad_2g4_fF", "row"), ("cpad_2g4_other_fF", "other")):
        if col in kpv:
            print(f"RESULT ff_per_kv_{tag}_min {min(kpv[col]):.2f}")
            print(f"RESULT ff_per_kv_{tag}_max {max(kpv[col]):.2f}")
    budget(rows, out.rsplit(".", 1)[0] + "_budget.tsv", climit, vlimit)
    print(f"RESULT points {len(rows)}")


def budget(rows, path, climit, vlimit):
    """The wiring each schematic sizing affords, per string: R_max from the
    2 kV peak's rise per ohm of lumped R (fitted over the sizing's wired
    points; the capacitance does not move the peak) and C_max from the C
    budget (C rises by exactly the strings' lumped C), with each tub model.
    Written to PATH (tab separated)."""
    cols = ["sizing", "tub", "cpad_corner", "cpad_temp_c", "c0_fF", "hbm_corner", "hbm_temp_c",
            "peak0_2kv_V", "dpeak_dR_V_per_ohm", "rmax_ohm_per_string", "cmax_fF_per_string"]
    out = []
    for s in dict.fromkeys(r["sizing"] for r in rows if r["view"] == "schematic"):
        pts = [r for r in rows if r["view"] == "schematic" and r["sizing"] == s]
        z = [r for r in pts if num(r["rwire_ohm"]) == 0 and num(r["cwire_fF"]) == 0]
        w = [r for r in pts if num(r["rwire_ohm"]) > 0]
        if not z or not w:
            continue
        z = z[0]
        p0 = num(z["hbm_peak_2kv_V"])
        x = np.array([num(r["rwire_ohm"]) for r in w])
        y = np.array([num(r["hbm_peak_2kv_V"]) - p0 for r in w])
        slope = float(np.dot(x, y) / np.dot(x, x))
        rmax = (vlimit - p0) / slope
        nstr = 2 * int(z["parallel"])
        for col, tub in (("cpad_2g4_fF", z["tub_row"]), ("cpad_2g4_other_fF", z["tub_other"])):
            c0 = num(z[col])
            cmax = (climit - c0) / nstr
            out.append([s, tub, z["cpad_corner"], z["cpad_temp_c"], f"{c0:.2f}", z["hbm_corner"], z["hbm_temp_c"],
                        f"{p0:.3f}", f"{slope:.3f}",
                        f"{rmax:.3f}" if rmax >= 0 else "none", f"{cmax:.1f}" if cmax >= 0 else "none"])
    with open(path, "w") as fh:
        fh.write("\t".join(cols) + "\n")
        for r in out:
            fh.write("\t".join(r) + "\n")
    print(f"RESULT budget {path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]))
