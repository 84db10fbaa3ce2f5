"""Datasheet of one stack (Markdown + PNG); post-processing only.

usage: datasheet.py META.tsv OUT.md
META.tsv (written by 'tclsh stackpad views', model/views.tcl) names the
inputs: the spec report, the spec table, the thesis comparison CSV, the
model parameter set, the model folder (fit plots, validation.tsv,
hbm_fail.tsv, transistor-level TLP CSVs), the stack's bench folder, the
hd2_hd3 row's drive level (harm_top).  PNGs go to OUT.md's folder/<name>/.
Whatever an input lacks is written as MISSING, never filled in; but a
stack_harm run of a view and corner that ran (its run folder or its report
row exists) whose inputs are missing or do not add up stops the datasheet
before anything is written, naming the file (post/harm_sweep.py).
"""
import csv
import glob
import os
import re
import shutil
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "post"))
import harm_sweep  # noqa: E402

MISSING = "**MISSING**"
VIEWS = ("schematic", "extracted")


def read_tsv(path):
    rows = []
    with open(path) as fh:
        lines = [l.rstrip("\n") for l in fh if l.strip() and not l.startswith("#")]
    if not lines:
        return rows
    hdr = lines[0].split("\t")
    for l in lines[1:]:
        f = l.split("\t")
        rows.append(dict(zip(hdr, f + [""] * (len(hdr) - len(f)))))
    return rows


def source_tree():
    """The commit of the tree the views are generated in, as git names it,
    with a note when the tree has changes git does not hold (the figures
    then come from that tree, not from the commit alone)."""
    import subprocess
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        # the views' own outputs (docs/datasheet, views/) do not count: this
        # run writes them
        dirty = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!docs/datasheet", ":!views"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "source tree not under git (no commit to name)"
    return (f"generated in the tree of commit {head}" + (" with uncommitted changes" if dirty else "")
            + ", from the results in its build folder (`make` runs the benches and then the views in that tree)")


def fnum(x, fmt="{:.4g}"):
    try:
        return fmt.format(float(x))
    except (TypeError, ValueError):
        return str(x)


def hbm_reports(sd, corners):
    """(view, corner, text) of every stack_hbm report.txt in the stack's run folder."""
    for view in ("schematic", "extracted"):
        for c in corners:
            p = os.path.join(sd, f"hbm_{view}_{c}", "report.txt")
            if os.path.exists(p):
                with open(p) as fh:
                    yield view, c, fh.read()


def zaps_of(t):
    """The zap voltages at which the HBM peak reaches the limit and 9.3 V in
    one stack_hbm report: (z11, z93), strings as written ('above 4000'
    possible), None when the report does not state it."""
    zl = re.search(r"zap voltage at which the peak reaches ([0-9.]+) V \((?:positive|negative) zap[^:]*: (-?\d+) V"
                   r"|zap voltage at which the peak reaches ([0-9.]+) V: (above \d+) V", t)
    zo = re.search(r"zap voltage at which the peak reaches ([0-9.]+) V, the oxide's estimated DC breakdown[^:]*: (above \d+|-?\d+) V", t)
    return ((zl.group(2) or zl.group(4)) if zl else None, zo.group(2) if zo else None)


def harm_sweeps(meta, name, corners, spec, rep):
    """The harmonics over the drive sweep (issue 21 item 7) of every view and
    corner: {(view, corner): None or {h, rows, rep, dir}} with the row's
    level and limit.  A view and corner is required when its stack_harm run
    folder exists or the report has its hd2_hd3 row: then every input must
    be there and add up (post/harm_sweep.py), and the report's figure must
    be the run folder's row (harm_sweep.InputError names the file); with
    neither it is None (written as MISSING)."""
    E = harm_sweep.InputError
    if "harm_top" not in meta:
        raise E(f"{meta['_path']}: no key harm_top (the row's drive level; written by 'tclsh stackpad views')")
    try:
        level = float(meta["harm_top"])
    except ValueError:
        raise E(f"{meta['_path']}: harm_top '{meta['harm_top']}' is not a number")
    m = re.fullmatch(r"\s*>=\s*([-0-9.eE+]+)\s*", spec.get("hd2_hd3", {}).get("limit", ""))
    if not m:
        raise E(f"{meta['spec_table']}: no row hd2_hd3 with a limit '>=N'")
    limit = float(m.group(1))
    out = {}
    for view in VIEWS:
        for c in corners:
            d = os.path.join(meta["stack_dir"], f"harm_{view}_{c}")
            rr = [r for r in rep if r["param"] == "hd2_hd3" and r["view"] == view and r["corner"] == c]
            if len(rr) > 1:
                raise E(f"{meta['spec_report']}: {len(rr)} rows hd2_hd3 of {name} {view} {c}")
            rr = rr[0] if rr else None
            if not os.path.isdir(d) and rr is None:
                out[(view, c)] = None
                continue
            if not os.path.isdir(d):
                raise E(f"{d}: missing (the report {meta['spec_report']} has hd2_hd3 of {name} {view} {c}, "
                        "but no stack_harm run folder is here)")
            h = harm_sweep.load(d, level)
            tub, basis, val = h["row"]
            if rr is not None:
                try:
                    same = float(rr["measured"]) == float(f"{val:.4g}")
                except ValueError:
                    same = False
                if not same:
                    raise E(f"{meta['spec_report']}: hd2_hd3 of {name} {view} {c} is '{rr['measured']}' dB, but "
                            f"{os.path.join(d, 'tub_harm.csv')} gives the row {val:.6g} dB ({tub} {basis}): "
                            "the report is not this run folder's")
            out[(view, c)] = {"h": h, "rows": harm_sweep.table(h), "rep": rr, "dir": d}
    return {"level": level, "limit": limit, "runs": out}


def harm_section(hs, name, corners, temps, pngdir, rel):
    """The datasheet's section 'Harmonics over the drive sweep': per view and
    corner the plot (and its table, harm_sweep_<view>_<corner>.csv beside
    the PNG) and the figures at the row's point."""
    level, limit, runs = hs["level"], hs["limit"], hs["runs"]
    T = harm_sweep.TUBNAME
    md = ["### Harmonics over the drive sweep (hd2_hd3)", "",
          f"The row hd2_hd3 is judged at one drive level, P_av = {level:g} dBm (limit >= {limit:g} dB); here "
          "HD2 and HD3 (dBc, to the fundamental at the load) and HD3-HD2 (dB) over the whole drive sweep of "
          "stack_harm at every corner, so that the row's single point is read with the curve around it. "
          "**Which tub model:** the curves are the bench's sweep with the kit's `dsub_2kv_mod` tubs (model "
          "sections dc, esd), every level; the kit's `ddnwpsub` tubs are run at the row's level only (the bench "
          f"runs that model at {level:g} dBm only, so no `ddnwpsub` curve exists), drawn as points there: its "
          "deck's own figure and the bound over ngspice's charge step in its area element (post/tub_step.py). "
          "The row takes the worse of `dsub_2kv_mod`'s figure and `ddnwpsub`'s bound (issue 43; design review g, "
          "'One rule for every row'): circled in the plot, the limit dashed, the model it takes in the table. "
          "HD2 is max(P2, floor) - P1, the HD2 the row takes (HD3 - HD2 is then the bench's hd2_hd3 at every "
          "level); a hollow marker is a level whose P2 is below the simulation's numerical floor. Each plot's "
          f"data: `{name}/harm_sweep_<view>_<corner>.csv`. The extracted view's short form runs the row's level "
          "only (its long form the sweep).", ""]
    for view in VIEWS:
        have = [c for c in corners if runs.get((view, c))]
        if not have:
            md += [f"{view} view: {MISSING} (no stack_harm run folder and no hd2_hd3 row in the report "
                   f"for any corner).", ""]
            continue
        md += [f"#### {view} view", ""]
        trows, srows = [], []
        for c in corners:
            r = runs.get((view, c))
            if r is None:
                md += [f"{view} {c}: {MISSING} (no stack_harm run folder harm_{view}_{c} and no hd2_hd3 row "
                       "in the report).", ""]
                trows.append(f"| {c} ({temps[c]} C) | - | {MISSING} | {MISSING} | {MISSING} | {MISSING} |")
                continue
            h, rows = r["h"], r["rows"]
            tub, basis, val = h["row"]
            base = f"harm_sweep_{view}_{c}"
            harm_sweep.write_table(rows, os.path.join(pngdir, base + ".csv"))
            harm_sweep.plot(rows, level, limit,
                            f"{name}, {view}, {c} ({temps[c]} C): HD2, HD3, HD3-HD2 over the drive sweep, 900 MHz, "
                            f"50 ohm\ncurves {T['dsub_2kv']} tubs; ddnwpsub at {level:g} dBm only; "
                            f"the row: {T[tub]} {basis}", os.path.join(pngdir, base + ".png"))
            md += [f"![harmonics over the drive sweep, {view} {c}]({rel(base + '.png')})", ""]
            rp = r["rep"]
            if rp is not None:
                rowcell = (f"**row**: {rp['measured']} dB in the report (limit >= {limit:g} dB; pass: "
                           f"{rp['pass']})")
            else:
                rowcell = f"**row**: {MISSING} in the report (no hd2_hd3 row of {view} {c}; the run folder's {val:.4g} dB)"
            cells = {("dsub_2kv", "figure"): "beside", ("ddnwpsub", "deck"): "beside (the deck the bound is taken over)",
                     ("ddnwpsub", "bound"): "beside"}
            for x in rows:
                if abs(x[0] - level) > 1e-6:
                    continue
                lab = {"figure": "", "deck": ", deck", "bound": ", bound"}[x[2]]
                cell = rowcell if x[7] else cells[(x[1], x[2])]
                trows.append(f"| {c} ({temps[c]} C) | {T[x[1]]}{lab} | {x[3]:.2f} | {x[4]:.2f} | {x[5]:.2f} | {cell} |")
            sw = [x for x in rows if x[1] == "dsub_2kv"]
            lo = min(sw, key=lambda x: x[5])
            hi = max(sw, key=lambda x: x[5])
            below = [f"{x[0]:g}" for x in sw if x[5] < limit]
            fl = [f"{x[0]:g}" for x in sw if x[6]]
            srows.append(f"| {c} ({temps[c]} C) | {', '.join(f'{x[0]:g}' for x in sw)} | {lo[5]:.2f} at {lo[0]:g} | "
                         f"{hi[5]:.2f} at {hi[0]:g} | {', '.join(below) or 'none'} | {', '.join(fl) or 'none'} |")
        md += [f"At the row's point ({level:g} dBm), {view} view: every tub model's figures and the one the row "
               "takes (its figure as the report states it):", "",
               "| corner | tub model | HD2 (dBc) | HD3 (dBc) | HD3-HD2 (dB) | the row |",
               "|---|---|---|---|---|---|"] + trows + [""]
        md += [f"Over the sweep, {view} view (`dsub_2kv_mod` tubs, the only model run at every level):", "",
               "| corner | levels run (dBm) | HD3-HD2 least (dB at dBm) | most (dB at dBm) | "
               f"levels below {limit:g} dB | levels with HD2 at the floor |",
               "|---|---|---|---|---|---|"] + srows + [""]
    bp = []
    for c in corners:
        p = os.path.join(hs["runs"][("schematic", c)]["dir"], "harm.png") if hs["runs"].get(("schematic", c)) else ""
        if p and os.path.exists(p):
            t = f"harm_schematic_{c}_harm.png"
            shutil.copy(p, os.path.join(pngdir, t))
            bp.append(f"![bench plot {c}]({rel(t)})")
    if bp:
        md += ["The bench's own plot (stack_harm, schematic view, `dsub_2kv_mod` tubs): the harmonics' absolute "
               "power into the 50 ohm load (dBm), H1..H5 and the numerical floor, per corner.", ""]
        for b in bp:
            md += [b, ""]
    return md


def main(meta_path, out):
    meta = {r["key"]: r["value"] for r in read_tsv(meta_path)}
    meta["_path"] = meta_path
    name = meta["name"]
    ns = int(meta["series"])
    corners = meta["corners"].split(",")
    temps = {c: meta.get("temp_" + c, "?") for c in corners}
    outdir = os.path.dirname(os.path.abspath(out))
    pngdir = os.path.join(outdir, name)
    # the harmonics over the drive sweep (issue 21 item 7), read and checked
    # before anything is written: a missing or garbled input stops the
    # datasheet here, naming the file, and leaves the one there was
    spec = {r["id"]: r for r in read_tsv(meta["spec_table"])}
    rep = []
    if os.path.exists(meta["spec_report"]):
        rep = [r for r in read_tsv(meta["spec_report"]) if r["block"] == name]
    try:
        hs = harm_sweeps(meta, name, corners, spec, rep)
    except harm_sweep.InputError as e:
        sys.exit(f"datasheet.py: {name}: harmonics over the drive sweep: {e}")
    os.makedirs(pngdir, exist_ok=True)
    for f in glob.glob(os.path.join(pngdir, "*.png")) + glob.glob(os.path.join(pngdir, "harm_sweep_*.csv")):
        os.remove(f)
    md = []
    rel = lambda p: os.path.join(name, os.path.basename(p))

    def png(fig, fname):
        p = os.path.join(pngdir, fname)
        fig.tight_layout()
        fig.savefig(p, dpi=80)
        plt.close(fig)
        return rel(p)

    md += [f"# Datasheet: diode stack `{name}`", "",
           f"Generated by `tclsh stackpad views {os.path.relpath(meta['file'])}` (model/views.tcl, "
           "model/datasheet.py) from `build/report/spec.tsv`, the benches' run folders and the "
           "behavioural model's fit; do not edit. Parts the data does not cover are marked "
           f"{MISSING}. The run: {source_tree()}.", ""]
    md += ["## Description", "",
           "| item | value |", "|---|---|",
           f"| topology | two anti-parallel strings of {ns} p+/n-well diodes, {meta['parallel']} string(s) per direction, PAD to RET (design review b) |",
           f"| diode | {meta['fingers']} fingers of {meta['finger_w']} um x {meta['finger_l']} um p+ (backward string {meta['fingers_bwd']} x {meta['finger_w_bwd']} um) |",
           "| pins | PAD (force), SENSE (Kelvin sense, stack top), RET (return rail = VDD in the tile), SUB (substrate) |",
           f"| description | `{os.path.relpath(meta['file'])}` |",
           f"| xschem symbol | `views/xschem/{name}.sym` (netlists to `{name}`, pins PAD SENSE RET SUB) |",
           "| LEF | " + (f"`views/lef/{name}.lef` (Magic `lef write`, layout of issue 5)" if meta.get("lef")
                          else f"{MISSING}: no Magic layout of `{name}` in the build folder when the views were made (`tclsh stackpad layout` not run)") + " |",
           f"| behavioural model | `model/stackpad_bm.va` with `model/params/{name}.tsv` (OpenVAF, OSDI) |", ""]
    lp = meta.get("layout_png", "")
    if lp and os.path.exists(lp):
        shutil.copy(lp, os.path.join(pngdir, "layout.png"))
        md += [f"![layout of {name}]({name}/layout.png)", ""]
    else:
        md += [f"Layout picture: {MISSING} (no layout render in the build folder).", ""]

    # ------------------------------------------------------------ spec rows
    md += ["## Specification (spec/spec.tsv against build/report/spec.tsv)", ""]
    if rep:
        md += ["| id | condition | view | corner | temp (C) | measured | limit | unit | margin | pass |",
               "|---|---|---|---|---|---|---|---|---|---|"]
        for r in sorted(rep, key=lambda r: (r["param"], r["view"], r["corner"])):
            cond = spec.get(r["param"], {}).get("condition", "")
            md.append(f"| {r['param']} | {cond} | {r['view']} | {r['corner']} | {r['temp_c']} | "
                      f"{fnum(r['measured'])} | {r['limit']} | {r['unit']} | {fnum(r['margin'])} | {r['pass']} |")
        md.append("")
    else:
        md += [f"{MISSING}: no rows for `{name}` in `build/report/spec.tsv` (its benches and "
               "`tclsh stackpad check` have not been run for this stack).", ""]
    # issue 30: beside hbm_peak, the zap voltages at 11.2 V and 9.3 V
    zz = {(v, c): zaps_of(t) for v, c, t in hbm_reports(meta["stack_dir"], corners)}
    if zz:
        md += ["hbm_peak beside its limit: the zap voltage at which the peak reaches 11.2 V (the limit) and "
               "9.3 V (the gate oxide's estimated DC breakdown, design review d), per view and corner: " +
               "; ".join(f"{v} {c} {z11 or MISSING} V / {z93 or MISSING} V" for (v, c), (z11, z93) in zz.items()) +
               " (2 kV is the row's level; section \"HBM: source sensitivity and the zap voltage at the limit\").", ""]
    stack_ids = [i for i, s in spec.items() if s.get("bench", "").startswith("stack/")]
    have = {(r["param"], r["corner"]) for r in rep}
    miss = []
    for i in stack_ids:
        for c in spec[i]["corners"].split():
            if (i, c) not in have:
                miss.append(f"{i}@{c}")
    if miss:
        md += [f"Stack spec rows without a measurement for `{name}`: {MISSING} " + ", ".join(miss) + ".", ""]
    if rep:
        fig, ax = plt.subplots(figsize=(7, 0.35 * len(rep) + 1.2))
        lab, val, col = [], [], []
        for r in sorted(rep, key=lambda r: (r["param"], r["view"], r["corner"])):
            try:
                lim = float(re.sub(r"[<>=]", "", r["limit"]))
                m = float(r["margin"]) / abs(lim) * 100
            except ValueError:
                continue
            lab.append(f"{r['param']} {r['view']} {r['corner']} ({r['temp_c']} C)")
            val.append(m)
            col.append("tab:green" if r["pass"] == "yes" else "tab:red")
        ax.barh(range(len(val)), val, color=col)
        ax.set_yticks(range(len(val)))
        ax.set_yticklabels(lab, fontsize=7)
        ax.axvline(0, color="k", lw=0.8)
        ax.set_xlabel("margin to the limit [% of the limit]")
        ax.set_title(f"{name}: spec margins (corners and temperatures in the labels)", fontsize=9)
        md += [f"![spec margins]({png(fig, 'spec_margins.png')})", ""]
    views = {r["view"] for r in rep}
    md += ["### Schematic against extracted", ""]
    if "extracted" in views and "schematic" in views:
        md += ["| id | corner | schematic | extracted | unit |", "|---|---|---|---|---|"]
        for r in rep:
            if r["view"] != "schematic":
                continue
            e = [x for x in rep if x["view"] == "extracted" and x["param"] == r["param"] and x["corner"] == r["corner"]]
            md.append(f"| {r['param']} | {r['corner']} | {fnum(r['measured'])} | "
                      f"{fnum(e[0]['measured']) if e else MISSING} | {r['unit']} |")
        md.append("")
    else:
        md += [f"{MISSING}: no `extracted` rows for `{name}` in the spec report (extraction of issue 5 "
               "not run for this stack); schematic only.", ""]

    # issues 30 and 43: cpad_2g4 and rl_5g with the kit's two n-well/p-sub
    # models (stack_sp: tub_variant.tsv), the row the worse of the two, above
    # 27 C each model's hot bound with its kit figure beside it
    sd = meta["stack_dir"]
    trows = []
    for view in ("schematic", "extracted"):
        for c in corners:
            p = os.path.join(sd, f"sp_{view}_{c}", "tub_variant.tsv")
            if not os.path.exists(p):
                continue
            tv = read_tsv(p)
            fig = {}
            for r in tv:
                fig[(r["tub"], r["basis"])] = r
            row = [r for r in tv if r["role"] == "row"]
            if len(row) != 1:
                continue
            basis = row[0]["basis"]
            cells = []
            for tub in ("ddnwpsub", "dsub_2kv"):
                b = fig.get((tub, basis))
                k = fig.get((tub, "kit"))
                mark = " (row)" if b is row[0] else ""
                if b is None:
                    cells += [MISSING, MISSING]
                    continue
                if basis == "bound":
                    cells.append(f"{fnum(b['cpad_2g4_fF'])}{mark} (kit {fnum(k['cpad_2g4_fF']) if k else MISSING})")
                    cells.append(f"{fnum(b['rl_5g_dB'])} (kit {fnum(k['rl_5g_dB']) if k else MISSING})")
                else:
                    cells.append(f"{fnum(b['cpad_2g4_fF'])}{mark}")
                    cells.append(fnum(b["rl_5g_dB"]))
            trows.append(f"| {view} | {c} ({temps[c]} C) | {basis} | " + " | ".join(cells) + " |")
    md += ["### The tub model's sensitivity", ""]
    if trows:
        md += ["The stack's n-well tubs sit on the p-substrate; the kit models that junction twice (`ddnwpsub`: area "
               "and sidewall; `dsub_2kv_mod`: area only) and the two disagree by about 2.5x on its capacitance. Each "
               "row is judged with the model that gives the worse figure (issue 43; design review g, 'One rule for "
               "every row'); above 27 C both models' capacitance falls with their junction potentials, so each is "
               "taken at its hot bound (every capacitance term of the kit's card at 27 C with its built-in potential "
               "gone), the kit model's own figure in brackets. stack_sp, 2.4 GHz and 5 GHz, pad DC = RET = 3.3 V.", "",
               "| view | corner | basis | cpad_2g4, ddnwpsub (fF) | rl_5g, ddnwpsub (dB) | cpad_2g4, dsub_2kv (fF) | rl_5g, dsub_2kv (dB) |",
               "|---|---|---|---|---|---|---|"] + trows + [""]
    else:
        md += [f"The tub model's sensitivity: {MISSING} (no `tub_variant.tsv` of a stack_sp run).", ""]

    # ------------------------------------------------------------ long-form benches

    md += ["## Bench curves (transistor level, schematic view)", ""]
    spc = [(c, os.path.join(sd, f"sp_schematic_{c}", "sp.csv")) for c in corners]
    spc = [(c, p) for c, p in spc if os.path.exists(p)]
    if spc:
        fig, ax = plt.subplots(1, 2, figsize=(10, 3.8))
        for c, p in spc:
            d = np.genfromtxt(p, delimiter=",", names=True)
            ax[0].plot(d["f_Hz"] / 1e9, d["C_fF"], label=f"{c} ({temps[c]} C)")
            ax[1].plot(d["f_Hz"] / 1e9, d["Q"], label=f"{c} ({temps[c]} C)")
        ax[0].set_ylabel("C [fF]"); ax[1].set_ylabel("Q")
        for a in ax:
            a.set_xlabel("f [GHz]"); a.grid(True, alpha=0.4); a.legend(fontsize=7)
        fig.suptitle(f"{name}: shunt C and Q, pad DC = RET = 3.3 V (stack_sp)", fontsize=9)
        md += [f"![C and Q]({png(fig, 'sp_cq.png')})", ""]
    else:
        md += [f"S-parameter curves: {MISSING} (no `stack_sp` run folder for `{name}`).", ""]
    # TLP: the stack bench's CSVs if present, else the model characterisation's
    tl = {}
    src = ""
    for c in corners:
        f = sorted(glob.glob(os.path.join(sd, f"tlp_schematic_{c}", "tlp_*ns.csv")))
        if f:
            tl[c] = f
            src = "stack_tlp bench (stack/bench/tlp.tcl)"
    if not tl:
        for c in corners:
            f = sorted(glob.glob(os.path.join(meta["model_dir"], c, "tlp_*ns_pos.csv")))
            if f:
                tl[c] = f
        src = "the model characterisation (same generator, ::sp::tlp::sweep)"
    if tl:
        fig, ax = plt.subplots(1, len(tl), figsize=(4.2 * len(tl), 3.8), squeeze=False)
        for k, (c, fs) in enumerate(tl.items()):
            for f in sorted(fs, key=lambda x: float(re.search(r"(\d+)ns", x).group(1))):
                d = np.genfromtxt(f, delimiter=",", names=True)
                w = re.search(r"(\d+)ns", os.path.basename(f)).group(1)
                ax[0][k].plot(d["v_V"], d["i_A"], "o-", ms=3, label=f"{w} ns")
            ax[0][k].set_title(f"{name} TLP, {c} ({temps[c]} C)", fontsize=9)
            ax[0][k].set_xlabel("V(PAD)-V(RET), 70-90 % avg [V]"); ax[0][k].set_ylabel("I [A]")
            ax[0][k].grid(True, alpha=0.4); ax[0][k].legend(fontsize=7)
        md += [f"TLP I-V (PAD positive, RET = 0, SUB floating; from {src}). Above about 11.7 V the "
               "pad's n-well tub breaks down to the floating substrate and the RET tub conducts "
               "(kit `dsub_2kv_mod`, bv = 10 V): that path clamps every stack near 11.7..12.5 V, "
               "so the longer stacks barely differ at high current.", "",
               f"![TLP I-V]({png(fig, 'tlp_iv.png')})", ""]
    else:
        md += [f"TLP I-V: {MISSING}.", ""]
    others = []
    for p in sorted(glob.glob(os.path.join(sd, "*_schematic_*", "*.png"))):
        if os.path.basename(p) in ("tlp_iv.png", "cq.png", "harm.png"):
            continue   # drawn here from the same CSVs; harm.png in its section
        tag = os.path.basename(os.path.dirname(p)) + "_" + os.path.basename(p)
        shutil.copy(p, os.path.join(pngdir, tag))
        others.append(tag)
    for t in others:
        md += [f"![{t}]({name}/{t})", ""]
    hb = [(c, os.path.join(sd, f"hbm_schematic_{c}", "hbm_sweep.csv")) for c in corners]
    hb = [(c, p) for c, p in hb if os.path.exists(p)]
    if hb:
        fig, ax = plt.subplots(figsize=(6, 3.8))
        for c, p in hb:
            d = np.genfromtxt(p, delimiter=",", names=True)
            o = np.argsort(d["zap_V"])
            ax.plot(d["zap_V"][o] / 1000, d["vpad_pk_V"][o], "o-", label=f"{c} ({temps[c]} C)")
        ax.axhline(11.2, color="r", ls="--", lw=0.8, label="hbm_peak limit 11.2 V")
        ax.set_xlabel("HBM zap [kV]"); ax.set_ylabel("peak V(PAD) [V]"); ax.grid(True, alpha=0.4)
        ax.legend(fontsize=7); ax.set_title(f"{name}: HBM peak pad voltage (stack_hbm long form)", fontsize=9)
        md += [f"![HBM sweep]({png(fig, 'hbm_sweep.png')})", ""]
    else:
        md += [f"HBM sweep (long form of stack_hbm): {MISSING} for `{name}`.", ""]
    # issue 14: the row's peak beside the ideal network and the slowest legal
    # source (the source sensitivity), issue 43: and the fastest legal
    # network, and the zap voltage at which the peak reaches the limit, from
    # each stack_hbm report
    srows = []
    for view, c, t in hbm_reports(sd, corners):
        pk = re.search(r"^hbm_peak = .* = ([-0-9.]+) V", t, re.M)
        se = re.search(r"sensitivity: ideal network \(no L, no stray C\) ([-0-9.]+) V; slowest legal source \(L ([0-9.]+) uH\) ([-0-9.]+) V", t)
        lg = re.search(r"fastest legal network \(L ([0-9.]+) uH;[^\n]*\) ([-0-9.]+) V, max \|V\(pad\)\| at 2 kV", t)
        kt = re.search(r"^\s*tubs as the kit's dsub_2kv_mod \(bv [0-9.]+ V\) ([-0-9.]+) V", t, re.M)
        z11, z93 = zaps_of(t)
        srows.append(f"| {view} | {c} ({temps[c]} C) | {pk.group(1) if pk else MISSING} | "
                     f"{kt.group(1) if kt else MISSING} | "
                     f"{se.group(1) if se else MISSING} | {se.group(3) if se else MISSING} | "
                     f"{lg.group(2) if lg else MISSING} | "
                     f"{z11 or MISSING} | {z93 or MISSING} |")
    if srows:
        md += ["### HBM: source sensitivity and the zap voltage at the limit", "",
               "The peak is judged with every tub without breakdown (a bound: the kit's `ddnwpsub` breaks down "
               "later than `dsub_2kv_mod`, at 13.54 V, and was not run in the zap; issue 43, design review g), the "
               "kit's `dsub_2kv_mod` tubs (breakdown 10 V) beside it. "
               "The row's network (lib/hbm.tcl: 100 pF, 1500 ohm, 1.6 uH, 1 pF stray) is inside JS-001's "
               "short-circuit window and outside its 500 ohm rise window by design: faster than any legal "
               "tester, a bound, not a tester (issue 43). Beside it the peak with the ideal network (no L, no "
               "stray: a current step, no tester), with the slowest legal source (8.6 uH) and with the fastest "
               "legal network (5.3 uH, inside both windows; not a spec row), and the zap voltage at which the peak "
               "reaches the 11.2 V limit and the one at which it reaches 9.3 V, the gate oxide's estimated DC "
               "breakdown (design review d: for a reader who holds a more conservative oxide figure; "
               "bisection by count, 6 steps, 0..4000 V, the polarity worse at 2 kV; stack_hbm report.txt). "
               "Stack alone, pad to RET = 0 V, SUB floating, both polarities.", "",
               "| view | corner | peak at 2 kV, row (V) | dsub_2kv_mod tubs (V) | ideal network (V) | slowest source (V) | fastest legal network (V) | zap at 11.2 V (V) | zap at 9.3 V (V) |",
               "|---|---|---|---|---|---|---|---|---|"] + srows + [""]
    else:
        md += [f"HBM source sensitivity and zap voltage at the limit: {MISSING} (no stack_hbm report).", ""]

    md += harm_section(hs, name, corners, temps, pngdir, rel)

    # issue 15: hd2_hd3 on both views, the asymmetry at which the row fails
    # (the schematic's width sweep) and the strings' asymmetry the
    # extraction shows (layout/strings.tsv, ::sp::layout::strings)
    arows = []
    for c in corners:
        hd = {}
        for view in ("schematic", "extracted"):
            p = os.path.join(sd, f"harm_{view}_{c}", "report.txt")
            m = None
            if os.path.exists(p):
                with open(p) as fh:
                    m = re.search(r"^hd2_hd3 at [0-9.]+ dBm = ([-0-9.]+) dB", fh.read(), re.M)
            hd[view] = m.group(1) if m else MISSING
            # issue 43: both tub models (tub_harm.csv)
            th = os.path.join(sd, f"harm_{view}_{c}", "tub_harm.csv")
            if m and os.path.exists(th):
                with open(th) as fh:
                    t = {(r["tub"], r["role"]): r["hd2_hd3_dB"] for r in csv.DictReader(fh)}
                ds = t.get(("dsub_2kv", "row"), t.get(("dsub_2kv", "beside")))
                db = t.get(("ddnwpsub", "row"), t.get(("ddnwpsub", "beside")))
                dr = t.get(("ddnwpsub", "run"))
                hd[view] += f" (dsub_2kv {fnum(ds, '{:.2f}')}; ddnwpsub {fnum(db, '{:.2f}')} bound, {fnum(dr, '{:.2f}')} deck)"
            elif m:
                hd[view] += f" (by tub model: {MISSING}, no tub_harm.csv)"
        af = os.path.join(sd, f"harm_schematic_{c}", "asym_fail.csv")
        fail = MISSING
        if os.path.exists(af):
            with open(af) as fh:
                r = next(csv.DictReader(fh))
            a = float(r["asym_fail_pct"])
            fail = {"at": f"{a:.2f} %", "below": "fails at 0 %", "above": f"> {a:g} % (passes the sweep)"}[r["kind"]]
        arows.append(f"| {c} ({temps[c]} C) | {hd['schematic']} | {hd['extracted']} | {fail} |")
    md += ["### Harmonics and the strings' asymmetry", "",
           "hd2_hd3 (HD3 - HD2 at 23 dBm, limit >= 30 dB) on both views, the smaller margin of the kit's two tub "
           "models (issue 43; in brackets: `dsub_2kv_mod`'s figure, `ddnwpsub`'s bound over ngspice's charge step "
           "in its area element and its deck's own figure; design review g), and the backward string's width "
           "asymmetry at which the row fails on the schematic view, the string-mismatch budget (stack_harm's sweep "
           "0..8 %, each point by the same rule, linear between its points; thesis Table 7: 0.86 %; issue 24).", "",
           "| corner | schematic (dB) | extracted (dB) | the row falls below 30 dB at an asymmetry of |", "|---|---|---|---|"] + arows + [""]
    # issue 24 item 3: HD3-HD2 against the string mismatch, the budget and
    # what the silicon can have (asym.csv, asym_fail.csv, asym_silicon.csv)
    curves = []
    for c in corners:
        p = os.path.join(sd, f"harm_schematic_{c}", "asym.csv")
        if os.path.exists(p):
            with open(p) as fh:
                rr = list(csv.DictReader(fh))
            if rr and "hd2_hd3_dB" in rr[0]:
                curves.append((c, [float(r["asym_pct"]) for r in rr], [float(r["hd2_hd3_dB"]) for r in rr]))
    sil = {}
    for c in corners:
        p = os.path.join(sd, f"harm_schematic_{c}", "asym_silicon.csv")
        if os.path.exists(p):
            with open(p) as fh:
                sil = {r["estimate"]: r for r in csv.DictReader(fh)}
            break
    if curves and sil:
        fig, ax = plt.subplots(figsize=(6.4, 3.8))
        for c, x, y in curves:
            ax.plot(x, y, "o-", ms=3, label=f"{c} ({temps[c]} C)")
        ax.axhline(30, color="C3", ls="--", lw=0.9, label="limit 30 dB")
        loc = float(sil["local_3sigma"]["asym_pct"])
        ax.axvline(loc, color="k", ls=":", lw=0.9, label=f"local p+ tolerance, 3 sigma: {loc:.2f} %")
        ex = sil["extracted_c"]["asym_pct"]
        if ex != "none":
            ax.axvline(abs(float(ex)), color="grey", ls="-.", lw=0.9, label=f"extracted C asymmetry |{float(ex):.2f}| %")
        ax.set_xlabel("backward string wider by [%] (p+ area)")
        ax.set_ylabel("HD3 - HD2 at 23 dBm [dB] (the row's)")
        ax.set_title(f"{name}: hd2_hd3 against string mismatch, schematic", fontsize=9)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
        md += [f"![hd2_hd3 against string mismatch]({png(fig, 'asym.png')})", ""]
        exs = "none (no extraction)" if ex == "none" else f"{float(ex):.2f} %"
        exr = sil["extracted_r"]["asym_pct"]
        exr = "none" if exr == "none" else f"{float(exr):.2f} %"
        md += ["What the silicon can have, against that budget: the strings' p+ area differs by "
               f"{loc:.2f} % at three sigma from local edge tolerance ({sil['local_3sigma']['source']}; the kit has "
               "no diode mismatch model, so the hv devices' Activ edge mismatch stands in for the p+ stripe's), and the "
               f"drawn strings' extracted anode-cathode coupling differs by {exs} (their wiring R by {exr}; backward "
               "against forward, a wiring asymmetry, not a junction area, already in the extracted view's hd2_hd3). "
               "The sweep covers the backward string wider only."]
        marg = []
        for c in corners:
            af = os.path.join(sd, f"harm_schematic_{c}", "asym_fail.csv")
            if not os.path.exists(af):
                marg.append(f"{c} {MISSING}")
                continue
            with open(af) as fh:
                r = next(csv.DictReader(fh))
            a = float(r["asym_fail_pct"])
            if r["kind"] == "below":
                marg.append(f"{c}: none, the row fails at 0 %")
            elif r["kind"] == "above":
                marg.append(f"{c}: more than {a - loc:.2f} % (the sweep passes to {a:g} %)")
            else:
                marg.append(f"{c}: {a - loc:.2f} % ({a:.2f} % less {loc:.2f} %)")
        md += ["The budget's margin over the local tolerance's three sigma: " + "; ".join(marg) + ".", ""]
    else:
        md += [f"hd2_hd3 against string mismatch: {MISSING} (no asym.csv with the row's column, or no asym_silicon.csv).", ""]
    st = os.path.join(sd, "layout", "wire.tsv")
    if os.path.exists(st):
        w = {(r["item"], r["quantity"]): float(r["value"]) for r in read_tsv(st)}
        strings = sorted({i for i, q in w if q in ("r_fwd", "r_bwd")})
        md += ["Wiring of each string from the extraction (`tclsh stackpad wire`, docs/layout.md 'Wiring and "
               "extraction'): R from where the force metal lands to the RET pin with the string's diodes shorted "
               "(DC, 1 A), and the mean anode-cathode coupling of its diodes (it adds to each diode's own "
               "capacitance); the hand figure from the kit's sheet and cut resistances beside it.", "",
               "| string | wiring R (ohm) | anode-cathode C per diode, mean (fF) |", "|---|---|---|"]
        rs, cs = [], []
        for s in strings:
            r = w.get((s, "r_fwd"), w.get((s, "r_bwd")))
            c = w.get((s, "c_ak_mean"))
            rs.append(r); cs.append(c)
            md.append(f"| {s} ({'forward' if s.startswith('F') else 'backward'}) | {r:.3f} | {c:.2f} |")
        if ("hand", "r_string") in w:
            md.append(f"| hand figure | {w[('hand', 'r_string')]:.3f} | - |")
        if len(rs) >= 2:
            md += ["", f"Forward against backward: the wiring R differs by {(max(rs) - min(rs)) / max(rs) * 100:.1f} %, "
                   f"the anode-cathode C by {(max(cs) - min(cs)) / max(cs) * 100:.1f} % (of the wiring's own values); "
                   "the extracted view's hd2_hd3 above includes this asymmetry."]
        md.append("")
    else:
        md += [f"Wiring R and C of each string: {MISSING} (no layout/wire.tsv: `tclsh stackpad wire` not run).", ""]

    # ------------------------------------------------------------ thesis comparison
    md += ["## Thesis comparison (the thesis 'Characterization, Modeling And Implementation Of ESD Protection Of An RF Circuit'; comparison only, never a pass mark)", ""]
    cmp_rows = []
    if os.path.exists(meta["comparison"]):
        with open(meta["comparison"]) as fh:
            cmp_rows = [r for r in csv.DictReader(fh) if r.get("series") and int(float(r["series"])) == ns]
    if cmp_rows:
        r = cmp_rows[0]
        md += ["| quantity | this work (tt, 27 C) | thesis measured | thesis simulated |", "|---|---|---|---|",
               f"| C at 2.4 GHz (fF) | {fnum(r.get('C_fF'), '{:.1f}')} | {r.get('thesis_meas_fF') or '-'} | {r.get('thesis_sim_fF') or '-'} |",
               f"| P2 / P3 at 20 dBm (dBm) | {fnum(r.get('P2_20'), '{:.1f}')} / {fnum(r.get('P3_20'), '{:.1f}')} | - | - |",
               f"| P2 / P3 at 23 dBm (dBm) | {fnum(r.get('P2_23'), '{:.1f}')} / {fnum(r.get('P3_23'), '{:.1f}')} | - | - |",
               "", "Full table and discussion: `docs/stack-comparison.md` (issue 3).", ""]
    else:
        md += [f"{MISSING}: no row for {ns} diodes in `build/report/stack-comparison.csv` "
               "(`tclsh stackpad compare` not run).", ""]

    # ------------------------------------------------------------ behavioural model
    prm = read_tsv(meta["params"])
    P = {}
    for r in prm:
        P.setdefault(r["corner"], {})[r["param"]] = r
    md += ["## Behavioural model (model/stackpad_bm.va)", "",
           "Verilog-A, compiled by OpenVAF (`--target_cpu generic`) into `build/model/stackpad_bm.osdi` and "
           "loaded with `pre_osdi`; `::sp::model::setup` writes the subcircuit "
           f"`{name}_bm PAD SENSE RET SUB` with the corner's parameter set. Contents: the strings' diode "
           "law (fitted to DC and 100 ns TLP), the tub diodes with their breakdown to SUB, a charge-based "
           "C(V) (fitted to the transistor-level capacitance matrix at V(PAD,RET) = -3.3..3.3 V, tile and "
           "unpowered tub bias, 0.1..10 GHz; **with the conduction section's tub model `dsub_2kv`, not the "
           "spec rows' `ddnwpsub`**: at the tile's bias the model's pad C is the `dsub_2kv` column of \"The tub "
           "model's sensitivity\" above, lower than the rows' figure; its one junction law per inner tub, "
           "divided linearly along both strings, fits `ddnwpsub`'s tubs to about 6 %, outside the 3 % its check "
           "asks: spec/open.tsv, output model lines) and the Wunsch-Bell failure limit (High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies, section 4.2): "
           "turn-on when |I(pad)| > ion, tw = time conducting, E = integral of V*I, failure when "
           "E >= E_f(tw) = efa + ef0 (tw/100 ns)^mef + pss tw (adiabatic, Wunsch-Bell and steady-state "
           "terms, Dwyer's three regions); then a latch (internal node, never falls) switches "
           "1 ohm across the stack. Outputs (operating-point variables): `failed`, `energy`, `tw`, "
           "`ef`, `power`, `istack`, e.g. `@n.xdut.n1[failed]`.", ""]
    md += ["### Fit error (model/fit.py, against the transistor-level runs it was fitted to)", "",
           "| corner | pad C, all biases near 2.4 GHz (%) | pad C 0.1..10 GHz (%) | TLP V fwd (%) | TLP V bwd (%) | E_f over the widths (%) |",
           "|---|---|---|---|---|---|"]
    for c in corners:
        p = P.get(c, {})
        g = lambda k: fnum(p[k]["value"], "{:.2f}") if k in p else MISSING
        md.append(f"| {c} ({temps[c]} C) | {g('fit_cpad_err_2g4_pct')} | {g('fit_cpad_err_pct')} | "
                  f"{g('fit_tlp_err_f_pct')} | {g('fit_tlp_err_b_pct')} | {g('fit_ef_err_pct')} |")
    md.append("")
    vp = os.path.join(meta["model_dir"], "validation.tsv")
    if os.path.exists(vp):
        V = read_tsv(vp)
        md += ["### Model against transistor level (simulated side by side, model/views.tcl)", "",
               "| corner | quantity | condition | transistor | model | error (%) |", "|---|---|---|---|---|---|"]
        for r in V:
            md.append(f"| {r['corner']} ({temps.get(r['corner'], '?')} C) | {r['quantity']} | {r['condition']} | "
                      f"{fnum(r['transistor'])} | {fnum(r['model'])} | {r['err_pct']} |")
        md.append("")
    else:
        md += [f"Model validation table: {MISSING}.", ""]
    for f, t in (("fit_cv.png", "C(V) fit"), ("fit_iv.png", "I-V fit"), ("fit_ef.png", "failure energy fit")):
        p = os.path.join(meta["model_dir"], f)
        if os.path.exists(p):
            shutil.copy(p, os.path.join(pngdir, f))
            md += [f"![{t}]({name}/{f})", ""]
        else:
            md += [f"{t} plot: {MISSING}.", ""]

    # ------------------------------------------------------------ failure levels
    md += ["## Failure levels", "",
           "Physical basis (model/fit.py header): thermal failure when the hottest point reaches "
           "1688 K (silicon melting), 3-D transient heat conduction from the heated n-well volume "
           "(fingers for a diode, the tub footprint for a tub in breakdown, 1 um deep, adiabatic top, "
           "k = 1.5 W/cm K, rho c = 1.63 J/cm^3 K). It2 at a width is where the first element "
           "(stack diode or breakdown tub) reaches its failure power on the transistor-level TLP I-V; "
           "Figure 3.8 of High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies is the reference for the slope (P_f ~ t^-0.8 for pn-diodes); its "
           "per-area levels are in arbitrary units and give no absolute figure. No silicon data: "
           "these are predictions to be checked by the tile's TLP measurements.", ""]
    kit = []
    for c in corners:
        p = P.get(c, {})
        for kv in (2, 4):
            k = f"kit{kv}kv_rise_pct"
            if k in p:
                kit.append(f"{c} ({temps[c]} C): diodevdd_{kv}kv at {kv} kV reaches {float(p[k]['value']):.0f} %")
    md += ["Cross-check of the absolute level against the kit's only robustness figure (its ESD "
           "diodes are named for their HBM rating): the same thermal model applied to the kit's "
           "diodevdd_2kv / diodevdd_4kv zapped at 2 / 4 kV (HBM bench source) gives a peak "
           "temperature rise, as a fraction of the rise to failure, of: "
           + ("; ".join(kit) if kit else MISSING) + ". Near 100 % = consistent with the rating.", "",
           "| corner | t_w | It2 (A) | Vt2 (V) | E_f (uJ) | P_f diode (W) | P_f tub (W) | first to fail |",
           "|---|---|---|---|---|---|---|---|"]
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for c in corners:
        p = P.get(c, {})
        ws = sorted({int(re.match(r"it2_(\d+)ns", k).group(1)) for k in p if re.match(r"it2_\d+ns", k)})
        for w in ws:
            k = f"{w}ns"
            first = re.search(r"first: (\w+)", p[f"it2_{k}"]["note"])
            md.append(f"| {c} ({temps[c]} C) | {w} ns | {fnum(p[f'it2_{k}']['value'], '{:.3f}')} | "
                      f"{fnum(p[f'vt2_{k}']['value'], '{:.2f}')} | {float(p[f'ef_{k}']['value'])*1e6:.3f} | "
                      f"{fnum(p[f'pfd_{k}']['value'], '{:.1f}')} | {fnum(p[f'pft_{k}']['value'], '{:.1f}')} | "
                      f"{first.group(1) if first else '?'} |")
        if ws:
            ax.loglog(ws, [float(p[f"it2_{w}ns"]["value"]) for w in ws], "o-", label=f"{c} ({temps[c]} C)")
        if "ef0" in p:
            def pv(k):
                return float(p[k]["value"]) if k in p else 0.0
            md_law = (f"E_f = {pv('efa')*1e6:.3f} uJ + {pv('ef0')*1e6:.3f} uJ x (t_w/100 ns)^{pv('mef'):.1f}"
                      f" + {pv('pss'):.2f} W x t_w")
            P[c]["_law"] = md_law
    md.append("")
    for c in corners:
        if "_law" in P.get(c, {}):
            md.append(f"- {c} ({temps[c]} C): {P[c]['_law']}")
    md.append("")
    ax.set_xlabel("TLP width [ns]"); ax.set_ylabel("It2 [A]"); ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7); ax.set_title(f"{name}: TLP failure current vs width", fontsize=9)
    md += [f"![It2]({png(fig, 'it2.png')})", ""]
    hp = os.path.join(meta["model_dir"], "hbm_fail.tsv")
    if os.path.exists(hp):
        md += ["HBM level to failure (behavioural model, the HBM bench's source: 100 pF, 1500 ohm, "
               "2.5 uH; RET = 0, SUB floating):", "",
               "| corner | polarity | passes (kV) | fails (kV) |", "|---|---|---|---|"]
        for r in read_tsv(hp):
            md.append(f"| {r['corner']} ({temps.get(r['corner'], '?')} C) | {r['polarity']} | {r['pass_kV']} | "
                      f"{r['fail_kV'] or 'no failure up to 30 kV'} |")
        md.append("")
    else:
        md += [f"HBM level to failure: {MISSING}.", ""]
    with open(out + ".tmp", "w") as fh:
        fh.write("\n".join(md) + "\n")
    os.replace(out + ".tmp", out)
    print(f"RESULT datasheet {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
