"""HD2, HD3 and HD3-HD2 over stack_harm's drive sweep, the row's point marked
(issue 21 item 7); used by model/datasheet.py.

The row hd2_hd3 is measured at one level (P_av = 23 dBm, HARM_TOP of
stack/bench/harm.tcl) and judged by the worse of the kit's two tub models
(issue 43; docs/design-review.md g, 'One rule for every row'):
  dsub_2kv_mod  the bench's sweep, every level (harm.csv)
  ddnwpsub      the row's level only: its deck (harm_ddnw.csv) and the
                bound over ngspice's charge step in its area element
                (harm_ddnw_step.csv, post/tub_step.py)
  the row       tub_harm.csv: the smaller of dsub_2kv_mod's figure and
                ddnwpsub's bound (role 'row'; the other 'beside').
Everything here is read from one stack_harm run folder (harm_<view>_<corner>)
and held against itself; whatever is missing or does not add up raises
InputError naming the file, never a figure left out.

HD2 is max(P2, floor) - P1 (dBc), the HD2 the row takes (post/harm.py:
hd2_hd3 = P3 - max(P2, floor)), so that HD3 - HD2 is the bench's hd2_hd3 at
every level; a level whose P2 is below the simulation's numerical floor is
flagged (hd2_at_floor: HD2 is then the floor, HD3-HD2 a lower bound).  The
bound's HD2 and HD3 are those of post/tub_step.py: |V2| + delta and
|V3| - delta.
"""
import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tub_step import dbm  # noqa: E402

# tolerance (dB) of the checks between the run's files: they print 6
# significant digits (a power near -100 dBm to 1e-4 dB)
TOL = 2e-3
# the bound's HD3 - HD2 recomputed from |V2|, |V3| and delta at 6 digits
TOL_BOUND = 1e-2
SWEEP_COLS = ["pav_dBm", "tubs", "basis", "HD2_dBc", "HD3_dBc", "hd3_hd2_dB", "hd2_at_floor", "row"]
HARM_COLS = ["pav_dBm", "P1_dBm", "P2_dBm", "P3_dBm", "floor_dBm", "HD2_dBc", "HD3_dBc", "hd2_hd3_dB"]


class InputError(Exception):
    """A harmonic input that is missing or does not add up (the message names the file)."""


def read_csv(path, need):
    """Rows of a CSV as dicts; the columns need must be there and numbers."""
    if not os.path.exists(path):
        raise InputError(f"{path}: missing (stack_harm writes it; run the bench again)")
    with open(path, newline="") as fh:
        r = csv.DictReader(fh)
        hdr = r.fieldnames or []
        miss = [c for c in need if c not in hdr]
        if miss:
            raise InputError(f"{path}: no column {', '.join(miss)} (header: {','.join(hdr) or 'none'})")
        rows = []
        for n, row in enumerate(r, start=2):
            x = dict(row)
            for c in need:
                v = row.get(c)
                try:
                    f = float(v)
                except (TypeError, ValueError):
                    f = None
                if f is None or not math.isfinite(f):
                    raise InputError(f"{path}: line {n}: column {c} is '{v}', not a number")
                x[c] = f
            rows.append(x)
    if not rows:
        raise InputError(f"{path}: no data rows")
    return rows


def check(cond, path, msg):
    if not cond:
        raise InputError(f"{path}: {msg}")


def harm_rows(path):
    """harm.csv (or harm_ddnw.csv): per level its figures, checked: HD2 =
    P2 - P1, HD3 = P3 - P1, hd2_hd3 = P3 - max(P2, floor)."""
    out = []
    for i, r in enumerate(read_csv(path, HARM_COLS), start=2):
        p1, p2, p3, fl = r["P1_dBm"], r["P2_dBm"], r["P3_dBm"], r["floor_dBm"]
        for k, want in (("HD2_dBc", p2 - p1), ("HD3_dBc", p3 - p1), ("hd2_hd3_dB", p3 - max(p2, fl))):
            check(abs(r[k] - want) <= TOL, path, f"line {i}: {k} {r[k]:g} is not {want:.6g} from its powers")
        out.append({"pav": r["pav_dBm"], "P1": p1, "floor": fl, "HD2": max(p2, fl) - p1, "HD3": p3 - p1,
                    "d": r["hd2_hd3_dB"], "at_floor": p2 < fl})
    levels = [r["pav"] for r in out]
    check(levels == sorted(levels) and len(set(levels)) == len(levels), path,
          f"levels {levels} not ascending and distinct")
    return out


def at_level(rows, level, path):
    m = [r for r in rows if abs(r["pav"] - level) < 1e-6]
    have = ", ".join(f"{r['pav']:g}" for r in rows)
    check(len(m) == 1, path, f"no row at the row's level {level:g} dBm (levels: {have})")
    return m[0]


def load(run_dir, level):
    """The harmonic data of one stack_harm run folder, checked; a dict:
    sweep (dsub_2kv_mod, every level), dsub / deck / bound (the three
    figures at level: HD2, HD3, d), row (tub, basis, d), files."""
    f_harm = os.path.join(run_dir, "harm.csv")
    f_tub = os.path.join(run_dir, "tub_harm.csv")
    f_deck = os.path.join(run_dir, "harm_ddnw.csv")
    f_step = os.path.join(run_dir, "harm_ddnw_step.csv")
    sweep = harm_rows(f_harm)
    dsub = at_level(sweep, level, f_harm)
    deckr = at_level(harm_rows(f_deck), level, f_deck)
    step = read_csv(f_step, ["hd2_hd3_run_dB", "hd2_hd3_bound_dB", "delta_V", "V2_V", "V3_V"])
    check(len(step) == 1, f_step, f"{len(step)} rows (expected 1)")
    step = step[0]
    if not os.path.exists(f_tub):
        raise InputError(f"{f_tub}: missing (stack_harm writes it; run the bench again)")
    with open(f_tub, newline="") as fh:
        rd = csv.DictReader(fh)
        miss = [c for c in ("tub", "role", "hd2_hd3_dB") if c not in (rd.fieldnames or [])]
        check(not miss, f_tub, f"no column {', '.join(miss)} (header: {','.join(rd.fieldnames or []) or 'none'})")
        tub = {}
        for n, r in enumerate(rd, start=2):
            try:
                tub[(r["tub"], r["role"])] = float(r["hd2_hd3_dB"])
            except (TypeError, ValueError):
                raise InputError(f"{f_tub}: line {n}: hd2_hd3_dB is '{r['hd2_hd3_dB']}', not a number")
    rows = [k for k in tub if k[1] == "row"]
    check(len(rows) == 1, f_tub, f"{len(rows)} lines with role 'row' (expected 1)")
    for t in ("dsub_2kv", "ddnwpsub"):
        check((t, "row") in tub or (t, "beside") in tub, f_tub, f"no line for tub model {t}")
    check(("ddnwpsub", "run") in tub, f_tub, "no line 'ddnwpsub,run' (the deck's own figure)")
    fd = tub.get(("dsub_2kv", "row"), tub.get(("dsub_2kv", "beside")))
    fb = tub.get(("ddnwpsub", "row"), tub.get(("ddnwpsub", "beside")))
    check(abs(fd - dsub["d"]) <= TOL, f_tub, f"dsub_2kv {fd:g} dB is not {f_harm}'s {dsub['d']:g} dB at {level:g} dBm")
    check(abs(tub[("ddnwpsub", "run")] - deckr["d"]) <= TOL and abs(step["hd2_hd3_run_dB"] - deckr["d"]) <= TOL, f_tub,
          f"ddnwpsub run {tub[('ddnwpsub', 'run')]:g} dB, {f_step} {step['hd2_hd3_run_dB']:g} dB and {f_deck} "
          f"{deckr['d']:g} dB disagree")
    check(abs(fb - step["hd2_hd3_bound_dB"]) <= TOL, f_tub, f"ddnwpsub bound {fb:g} dB is not {f_step}'s {step['hd2_hd3_bound_dB']:g} dB")
    # the row: the smaller margin (::sp::stackb::tub_judge; dsub_2kv on a tie)
    want = "ddnwpsub" if fb < fd else "dsub_2kv"
    check(rows[0][0] == want, f_tub, f"the row is {rows[0][0]}'s, but the smaller figure is {want}'s ({fd:g} / {fb:g} dB)")
    # the bound's HD2 and HD3 (post/tub_step.py)
    dl = step["delta_V"]
    hd2b = max(dbm(step["V2_V"] + dl), deckr["floor"]) - deckr["P1"]
    hd3b = dbm(step["V3_V"] - dl) - deckr["P1"]
    check(math.isfinite(hd3b) and abs((hd3b - hd2b) - step["hd2_hd3_bound_dB"]) <= TOL_BOUND, f_step,
          f"the bound {step['hd2_hd3_bound_dB']:g} dB is not HD3 - HD2 of |V3| - delta, |V2| + delta ({hd3b - hd2b:.6g} dB)")
    bound = {"HD2": hd2b, "HD3": hd3b, "d": step["hd2_hd3_bound_dB"]}
    deck = {"HD2": deckr["HD2"], "HD3": deckr["HD3"], "d": deckr["d"]}
    row = (want, "bound" if want == "ddnwpsub" else "figure", fb if want == "ddnwpsub" else fd)
    return {"sweep": sweep, "dsub": dsub, "deck": deck, "bound": bound, "row": row, "level": level,
            "files": [f_harm, f_tub, f_deck, f_step]}


def table(h):
    """The rows the plot reads (SWEEP_COLS), numbers at 6 significant digits:
    dsub_2kv_mod at every level, ddnwpsub's deck and bound at the row's
    level, the row's point flagged."""
    g = lambda x: float(f"{x:.6g}")
    tub, basis, _ = h["row"]
    out = []
    for r in h["sweep"]:
        isrow = int(tub == "dsub_2kv" and abs(r["pav"] - h["level"]) < 1e-6)
        out.append([g(r["pav"]), "dsub_2kv", "figure", g(r["HD2"]), g(r["HD3"]), g(r["d"]), int(r["at_floor"]), isrow])
    for b in ("deck", "bound"):
        x = h[b]
        out.append([g(h["level"]), "ddnwpsub", b, g(x["HD2"]), g(x["HD3"]), g(x["d"]), 0,
                    int(tub == "ddnwpsub" and b == "bound")])
    return out


def write_table(rows, path):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(SWEEP_COLS)
        for r in rows:
            w.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in r])


TUBNAME = {"dsub_2kv": "dsub_2kv_mod", "ddnwpsub": "ddnwpsub"}


def plot(rows, level, limit, title, path):
    """Two panels over P_av from the table rows: HD2 and HD3 (dBc), and
    HD3-HD2 (dB) with the limit and the row's point.  The PNG carries the
    row's point and the limit as drawn (text chunks 'stackpad-row-point',
    'stackpad-limit', read back from the plotted artists)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sw = [r for r in rows if r[1] == "dsub_2kv"]
    dk = [r for r in rows if r[1] == "ddnwpsub" and r[2] == "deck"]
    bd = [r for r in rows if r[1] == "ddnwpsub" and r[2] == "bound"]
    rw = [r for r in rows if r[7] == 1]
    if len(rw) != 1:
        raise InputError(f"{path}: {len(rw)} row points in the plot's table (expected 1)")
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 6.2), sharex=True)
    x = [r[0] for r in sw]
    # a run of one level (the extracted view's short form) has no sweep
    how = "sweep" if len(sw) > 1 else f"{x[0]:g} dBm only: this run's one level"
    ax[0].plot(x, [r[3] for r in sw], "o-", color="C0", ms=3, label=f"HD2, dsub_2kv_mod ({how})")
    ax[0].plot(x, [r[4] for r in sw], "s-", color="C1", ms=3, label=f"HD3, dsub_2kv_mod ({how})")
    fl = [r for r in sw if r[6]]
    if fl:
        ax[0].plot([r[0] for r in fl], [r[3] for r in fl], "o", mfc="white", color="C0", ms=6,
                   label="HD2 at the numerical floor (P2 below it)")
    for r, mk, lab in ((dk[0], "x", "ddnwpsub deck"), (bd[0], "v", "ddnwpsub bound")):
        ax[0].plot([r[0]], [r[3]], mk, color="C0", ms=7, label=f"HD2, {lab} ({level:g} dBm only)")
        ax[0].plot([r[0]], [r[4]], mk, color="C1", ms=7, label=f"HD3, {lab} ({level:g} dBm only)")
    ax[0].set_ylabel("HD2, HD3 [dBc]")
    ax[0].axvline(level, color="grey", ls=":", lw=0.9)
    ax[1].plot(x, [r[5] for r in sw], "o-", color="C2", ms=3, label=f"HD3-HD2, dsub_2kv_mod ({how})")
    ax[1].plot([dk[0][0]], [dk[0][5]], "x", color="C4", ms=7, label="HD3-HD2, ddnwpsub deck")
    ax[1].plot([bd[0][0]], [bd[0][5]], "v", color="C4", ms=7, label="HD3-HD2, ddnwpsub bound")
    lim = ax[1].axhline(limit, color="C3", ls="--", lw=1.0, label=f"limit >= {limit:g} dB")
    lim.set_gid("limit")
    r = rw[0]
    pt, = ax[1].plot([r[0]], [r[5]], "o", ms=11, mfc="none", mec="C3", mew=2.0,
                     label=f"the row: {r[5]:.2f} dB at {r[0]:g} dBm ({TUBNAME[r[1]]} {r[2]})")
    pt.set_gid("row-point")
    ax[1].annotate(f"row {r[5]:.2f} dB", (r[0], r[5]), xytext=(8, -14), textcoords="offset points",
                   fontsize=7, color="C3")
    ax[1].axvline(level, color="grey", ls=":", lw=0.9)
    ax[1].set_ylabel("HD3 - HD2 [dB]")
    ax[1].set_xlabel("available input power P_av [dBm]")
    for a in ax:
        a.grid(True, alpha=0.35)
        a.legend(fontsize=6, loc="best")
    ax[0].set_title(title, fontsize=8)
    fig.tight_layout()
    # what was drawn, read back from the artists
    meta = {"stackpad-row-point": " ".join(f"{v:.6g}" for v in (pt.get_xdata()[0], pt.get_ydata()[0])),
            "stackpad-limit": f"{lim.get_ydata()[0]:.6g}"}
    fig.savefig(path, dpi=80, metadata=meta)
    plt.close(fig)
    return meta
