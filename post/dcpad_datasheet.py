"""Datasheet of the protected DC pad (Markdown + PNG); post-processing only.

usage: dcpad_datasheet.py META.tsv OUT.md
META.tsv (written by 'tclsh stackpad dcpad_datasheet', clamp/bench/_dcpad.tcl)
names the inputs: the spec table, the spec report (build/report/spec.tsv), the
cell's netlist and layout sign-off, and per view and corner clamp_hbm's report
and +2 kV waveform, dcpad_leak's report, and per corner the clamp Monte
Carlo's report and yield.  PNGs go to OUT.md's folder/dcpad/.  Whatever an
input lacks is written as MISSING, never filled in.
"""
import os
import re
import shutil
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from datasheet import MISSING, read_tsv, source_tree  # noqa: E402

VIEWS = ("schematic", "extracted")


def read_report(path):
    """A clamp bench report (::sp::clamp::report): (title, {name: (value, unit, note)});
    (None, {}) when the file is not there."""
    if not os.path.exists(path):
        return None, {}
    title, rows = None, {}
    with open(path) as fh:
        for line in fh:
            line = line.rstrip("\n")
            if line.startswith("# ") and title is None:
                title = line[2:]
            elif line and not line.startswith("#") and not line.startswith("name\t"):
                f = line.split("\t") + ["", "", ""]
                rows[f[0]] = (f[1], f[2], f[3])
    return title, rows


def num(rows, key):
    try:
        return float(rows[key][0])
    except (KeyError, ValueError):
        return None


def fmt(x, f="{:.4g}"):
    return MISSING if x is None else f.format(x)


def spec_table(path):
    return {r["id"]: r for r in read_tsv(path)}


def spec_results(path):
    """{(block, view, corner, param): row} of the spec report."""
    if not os.path.exists(path):
        return {}
    return {(r["block"], r["view"], r["corner"], r["param"]): r for r in read_tsv(path)}


def signoff(path, build):
    """The layout sign-off's lines as (key, text), in order; the build
    folder's path written as 'build'."""
    if not os.path.exists(path):
        return []
    out = []
    with open(path) as fh:
        for line in fh:
            if line.startswith("#") or "\t" not in line:
                continue
            k, v = line.rstrip("\n").split("\t", 1)
            out.append((k, v.replace(build.rstrip("/") + "/", "build/").replace("\t", ", ")))
    return out


def wave_plot(path, title, rep, png):
    """The +2 kV waveform (wrdata: pad, VDD at the clamp, clamp current, zap
    current[, gate, X]) in two panels, the first 20 ns and the whole record,
    the pad's peak and the pad at the zap current's peak marked."""
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] not in (8, 12):
        raise SystemExit(f"{path}: expected 8 or 12 columns (wrdata of 4 or 6 vectors), got {a.shape}")
    t = a[:, 0] * 1e9
    pad, vdd, icl, izap = a[:, 1], a[:, 3], a[:, 5], np.abs(a[:, 7])
    fig, axs = plt.subplots(1, 2, figsize=(11, 4.2))
    marks = [("tvpk_dp", "vpk_dp", "izatvpk_dp", "pad's peak"),
             ("tizpk_dp", "vatipk_dp", "izap_dp", "at the zap current's peak")]
    for ax, tmax in zip(axs, (20.0, t[-1])):
        m = t <= tmax
        ax.plot(t[m], pad[m], label="pad")
        ax.plot(t[m], vdd[m], label="VDD at the clamp")
        ax.axhline(11.2, color="r", ls="--", lw=0.8, label="hbm_peak limit 11.2 V")
        for (kt, kv, ki, what), mk in zip(marks, ("o", "s")):
            tt_, vv = num(rep, kt), num(rep, kv)
            if tt_ is not None and vv is not None and tt_ * 1e9 <= tmax:
                ax.plot([tt_ * 1e9], [vv], mk, color="k", ms=7, mfc="none",
                        label=f"{what}: {vv:.3g} V at {tt_ * 1e9:.3g} ns")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("V")
        ax.grid(True, alpha=0.3)
        ax2 = ax.twinx()
        ax2.plot(t[m], izap[m], "m:", label="|zap current|")
        ax2.plot(t[m], icl[m], "k:", label="clamp current")
        ax2.set_ylabel("A")
        ax.set_title(("first 20 ns" if tmax == 20.0 else "whole record"), fontsize=9)
        if tmax == 20.0:
            ax.legend(loc="lower right", fontsize=7)
            ax2.legend(loc="center right", fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def main(meta_path, out):
    """Write the datasheet; on any failure remove what this run began (the
    new pictures' folder) and leave the datasheet there was."""
    pngdir = os.path.join(os.path.dirname(os.path.abspath(out)), "dcpad.new")
    try:
        write(meta_path, out)
    except BaseException:
        shutil.rmtree(pngdir, ignore_errors=True)
        if os.path.exists(out + ".new"):
            os.remove(out + ".new")
        raise


def write(meta_path, out):
    meta = {r["key"]: r["value"] for r in read_tsv(meta_path)}
    corners = meta["corners"].split(",")
    temps = {c: meta.get("temp_" + c, "?") for c in corners}
    outdir = os.path.dirname(os.path.abspath(out))
    # the pictures go to a folder of their own first and replace the old
    # ones, and the Markdown is renamed into place, only when all is written
    final = os.path.join(outdir, "dcpad")
    pngdir = final + ".new"
    if os.path.isdir(pngdir):
        shutil.rmtree(pngdir)
    os.makedirs(pngdir)
    table = spec_table(meta["spec_table"])
    res = spec_results(meta["spec_report"])
    hbm = {(v, c): read_report(meta[f"hbm_{v}_{c}"]) for v in VIEWS for c in corners}
    forms = sorted({m.group(1) for (title, _) in hbm.values() if title
                    for m in [re.search(r"form (\w+)", title)] if m})
    md = ["# Datasheet: protected DC pad `dcpad`", "",
          "Generated by `tclsh stackpad dcpad_datasheet` (clamp/bench/_dcpad.tcl, post/dcpad_datasheet.py) "
          "from `build/report/spec.tsv` and the run folders of `clamp_hbm`, `dcpad_leak`, `clamp_mc` and "
          "`dcpad_layout`; do not edit. Parts the data does not cover are marked "
          f"{MISSING}. The run: {source_tree().split(', from the results')[0]}, from the results in its "
          "build folder, written by `tclsh stackpad dcpad_layout`, `tclsh stackpad bench clamp_hbm "
          "tests/cases/stacks/s4x4.stack -corners C -view schematic|extracted -form F`, `tclsh stackpad bench "
          "dcpad_leak ... -view schematic|extracted`, `tclsh stackpad bench clamp_mc ... -corners C -form F` and "
          "the spec report of `tclsh stackpad check` or `measure` (`make` runs the same as jobs); clamp_hbm's "
          f"form: {', '.join(forms) if forms else MISSING}.", ""]

    # ------------------------------------------------------------ the cell
    with open(meta["netlist"]) as fh:
        net = fh.read()
    pins = re.search(r"^\.subckt\s+dcpad\s+(.*)$", net, re.M)
    devs = re.findall(r"^(X\S+ .*)$", net, re.M)
    so = signoff(meta["signoff"], meta["build"])
    sod = dict(so)
    md += ["## The cell", "",
           "| item | value |", "|---|---|",
           "| function | dual diode on a DC pin: p+/n-well diode PAD -> VDD (positive zaps, through the RC rail "
           "clamp to VSS), n+/p-sub diode VSS -> PAD (negative zaps); the rail clamp is the tile's (docs/clamp-review.md) |",
           f"| pins (port order) | {pins.group(1) if pins else MISSING} |",
           f"| devices (`clamp/dcpad.spice`) | {'<br>'.join('`' + d + '`' for d in devs) if devs else MISSING} |",
           f"| cell (drawn bounding box) | {sod.get('cell', MISSING)} |",
           f"| pad | {sod.get('pad', MISSING)} |",
           f"| n+ stripe | {sod.get('xdn', MISSING)} |",
           f"| p+ stripes | {sod.get('xdp', MISSING)} |"]
    checks = [(k, v) for k, v in so if k not in ("cell", "pad", "xdn", "xdp", "time_s")]
    md += [f"| sign-off: {k} | {v} |" for k, v in checks] or [f"| layout sign-off | {MISSING} (no {meta['signoff']}) |"]
    md += [""]
    if os.path.exists(meta.get("layout_png", "")):
        shutil.copy(meta["layout_png"], os.path.join(pngdir, "layout.png"))
        md += ["![layout of dcpad](dcpad/layout.png)", ""]
    else:
        md += [f"Layout picture: {MISSING} (no layout render in the build folder).", ""]

    # ------------------------------------------------------------ the rows
    md += ["## Rows", "",
           "Each figure from `build/report/spec.tsv` (block `dcpad`; `dcpad_mc`: the worst sample of the clamp's "
           "Monte Carlo), judged on the unrounded figure; margin = limit - figure (the row's unit). The "
           "least margin is over the corners of the line. The corners' device sections are the kit's; the "
           "HBM rows run at the corner's temperature ("
           + ", ".join(f"{c} {temps[c]} C" for c in corners) + "), the leakage rows at the row's.", "",
           "| row | condition | limit | view | " + " | ".join(corners)
           + " | least margin | pass |",
           "|---|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row, block, views in (("hbm_peak", "dcpad", VIEWS), ("hbm_peak", "dcpad_mc", ("schematic",)),
                              ("leak_27", "dcpad", VIEWS), ("leak_125", "dcpad", VIEWS)):
        s = table.get(row)
        if s is None:
            md += [f"| {row} | {MISSING} (no row {row} in the spec table) | | | " + " | " * len(corners) + " |"]
            continue
        cond = s["condition"]
        if row == "hbm_peak":
            cond = ("2 kV HBM pad to VSS, both polarities, VDD floating (the spec row's network, lib/hbm.tcl); "
                    f"the circuit: the pad cell, a bus of {meta['rbus']} ohm in each rail between the pad and the "
                    "clamp (a wire estimate until the tile is drawn, clamp/bench/lib.tcl RBUS), the rail clamp")
            if block == "dcpad_mc":
                cond = "the same, the worst of the clamp Monte Carlo's samples (the kit's mismatch; tt also its global statistics)"
        for i, v in enumerate(views):
            cells, margins, passes = [], [], []
            for c in corners:
                r = res.get((block, v, c, row))
                if r is None:
                    cells.append(MISSING)
                    continue
                cells.append(f"{r['measured']} {r['unit']}")
                margins.append(float(r["margin"]))
                passes.append(r["pass"])
            least = fmt(min(margins)) if len(margins) == len(corners) else MISSING
            ok = ("yes" if all(p == "yes" for p in passes) else "**no**") if len(passes) == len(corners) else MISSING
            md += [f"| {row} | {cond if i == 0 else 'the same'} | {s['limit']} {s['unit']} | {v} | " + " | ".join(cells)
                   + f" | {least} {s['unit'] if least != MISSING else ''} | {ok} |"]
    md += [""]

    # ------------------------------------------------------------ HBM
    md += ["## What the HBM peak is", "",
           "From clamp_hbm's report per view and corner (`build/clamp/hbm_<view>_<corner>/hbm_report.tsv`). "
           "A +2 kV peak that comes before half the time of the zap current's peak is a turn-on overshoot: "
           "the zap current is still rising and the clamp's trigger is turning on, and at the zap current's "
           "peak the pad sits lower; such a figure rests on the network's first slope and the trigger's "
           "turn-on. A peak at the zap current's peak is the path's voltage drop at full current (on the "
           "extracted view the pad cell's own wiring adds to it).", "",
           "| view | corner | +2 kV peak (V) | its time (ns) | zap current then (A) | zap current's peak (A) | "
           "its time (ns) | pad then (V) | the peak is | -2 kV peak (V) | clamp on-time (us) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for v in VIEWS:
        for c in corners:
            _, r = hbm[(v, c)]
            g = lambda k, s=1.0: None if num(r, k) is None else num(r, k) * s  # noqa: E731
            kind = (MISSING if g("tvpk_dp") is None or g("tizpk_dp") is None
                    else "a turn-on overshoot" if g("tvpk_dp") < 0.5 * g("tizpk_dp") else "at the zap current's peak")
            md += [f"| {v} | {c} | {fmt(g('vpk_dp'))} | {fmt(g('tvpk_dp', 1e9))} | {fmt(g('izatvpk_dp'))} | "
                   f"{fmt(g('izap_dp'))} | {fmt(g('tizpk_dp', 1e9))} | {fmt(g('vatipk_dp'))} | {kind} | {fmt(g('vpk_dn'))} | "
                   f"{fmt(g('ton_dp', 1e6))} |"]
    md += [""]
    for v in VIEWS:
        for c in corners:
            w = meta.get(f"wave_{v}_{c}", "")
            if not os.path.exists(w):
                md += [f"Waveform {v} {c}: {MISSING} (no {w.replace(meta['build'].rstrip('/') + '/', 'build/')}).", ""]
                continue
            png = os.path.join(pngdir, f"hbm_{v}_{c}.png")
            wave_plot(w, f"+2 kV HBM on the protected DC pad, view {v}, corner {c} ({temps[c]} C)", hbm[(v, c)][1], png)
            md += [f"![+2 kV HBM, {v}, {c}](dcpad/hbm_{v}_{c}.png)", ""]
    md += ["Not simulated here: the pad against VDD (VSS floating) and VDD against VSS, in either polarity "
           "(issue 17; spec/open.tsv, part.zaps).", ""]

    # ------------------------------------------------------------ leakage
    md += ["## Leakage, and the pad as the tile's sense pad", "",
           "From dcpad_leak's report (`build/clamp/dcleak_<view>_<corner>/leak_report.tsv`), pad = VDD = 3.3 V: "
           "the n+/p-sub diode reverse biased by 3.3 V, the p+/n-well diode at 0 V (the current into the pad is "
           "the row). Beside it the pad as the tile's shared Kelvin sense pad, with the tile's off mux slices "
           "facing it (reported against the row's limit, not the row).", "",
           "| view | corner | into the pad 27 C (nA) | 125 C (nA) | from VDD 27 / 125 C (nA) | sense pad, slices' "
           "stack sides 3.3 V: 27 / 125 C (nA) | slices' stack sides 0 V: 27 / 125 C (nA) |",
           "|---|---|---|---|---|---|---|"]
    for v in VIEWS:
        for c in corners:
            _, r = read_report(meta[f"leak_{v}_{c}"])
            md += [f"| {v} | {c} | {fmt(num(r, 'ipad_27'))} | {fmt(num(r, 'ipad_125'))} | "
                   f"{fmt(num(r, 'ivdd_27'))} / {fmt(num(r, 'ivdd_125'))} | "
                   f"{fmt(num(r, 'isense_27'))} ({r.get('isense_27_vs_limit', (MISSING,))[0]}) / "
                   f"{fmt(num(r, 'isense_125'))} ({r.get('isense_125_vs_limit', (MISSING,))[0]}) | "
                   f"{fmt(num(r, 'isense0_27'))} ({r.get('isense0_27_vs_limit', (MISSING,))[0]}) / "
                   f"{fmt(num(r, 'isense0_125'))} ({r.get('isense0_125_vs_limit', (MISSING,))[0]}) |"]
    md += ["", "The pad's rows depend on no device matching (the kit's diodes have no mismatch model; the clamp "
           "is not in the leakage path); the HBM row depends on the clamp's, hence its Monte Carlo below.", ""]

    # ------------------------------------------------------------ Monte Carlo
    md += ["## The HBM row over the clamp's Monte Carlo", "",
           "From `build/clamp/mc_schematic_<corner>/mc_report.tsv` and `mc_yield.tsv` (clamp_mc, schematic view).", "",
           "| corner | kind | samples | hbm_peak mean / sigma / min / max (V) | yield, both rows (%) | 95 % lower bound (%) |",
           "|---|---|---|---|---|---|"]
    for c in corners:
        title, r = read_report(meta[f"mc_{c}"])
        y = read_tsv(meta[f"mcy_{c}"]) if os.path.exists(meta[f"mcy_{c}"]) else []
        n = re.search(r"(\d+) samples each", title or "")
        kinds = sorted({k.split("_hbm_peak_")[0] for k in r if "_hbm_peak_" in k})
        if not kinds:
            md += [f"| {c} | {MISSING} | | | | |"]
        for k in kinds:
            st = " / ".join(fmt(num(r, f"{k}_hbm_peak_{s}")) for s in ("mean", "sigma", "min", "max"))
            md += [f"| {c} | {k} | {n.group(1) if n else MISSING} | {st} | "
                   f"{y[0]['yield_pct'] if y else MISSING} | {y[0]['yield_low95_pct'] if y else MISSING} |"]
    md += [""]
    with open(out + ".new", "w") as fh:
        fh.write("\n".join(md) + "\n")
    if os.path.isdir(final):
        shutil.rmtree(final)
    os.rename(pngdir, final)
    os.replace(out + ".new", out)
    print(f"RESULT datasheet {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
