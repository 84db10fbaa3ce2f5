"""Plots of the rail-clamp benches (issue 4).  Post-processing only.

usage: clamp_plot.py hbm|ramp|tlp IN OUT.png TITLE
  hbm   IN = ngspice wrdata of v(pad) v(vdd) i(clamp) i(zap) v(g) v(x)
  ramp  IN = ngspice wrdata of v(vdd) v(x) v(g) i(clamp) i(channel)
  tlp   IN = tlp_iv.tsv (v_tlp v_dut i_dut v_dut_max, '#' comment line)
TITLE carries the corner and temperature (the bench writes it).
Prints 'RESULT plot OUT.png'.
"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def wrdata(path, n):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 2 * n:
        sys.exit(f"{path}: expected {2 * n} columns (wrdata of {n} vectors), got {a.shape}")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(n)]


def main(kind, src, out, title):
    fig, ax = plt.subplots(figsize=(8, 5))
    if kind == "hbm":
        t, (pad, vdd, i, izap, g, x) = wrdata(src, 6)
        t = t * 1e9
        ax.plot(t, pad, label="pad")
        ax.plot(t, vdd, label="VDD at clamp")
        ax.plot(t, g, label="big-FET gate")
        ax.plot(t, x, label="RC node X")
        ax.axhline(11.2, color="r", ls="--", lw=0.8, label="hbm_peak limit 11.2 V")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("V")
        ax2 = ax.twinx()
        ax2.plot(t, i, "k:", label="clamp current")
        ax2.plot(t, np.abs(izap), "m:", label="|zap current|")
        ax2.set_ylabel("A")
        ax2.legend(loc="center right")
    elif kind == "ramp":
        t, (vdd, x, g, i, ich) = wrdata(src, 5)
        scale, unit = (1e6, "us") if t[-1] > 2e-6 else (1e9, "ns")
        t = t * scale
        ax.plot(t, vdd, label="VDD")
        ax.plot(t, x, label="RC node X")
        ax.plot(t, g, label="big-FET gate")
        ax.set_xlabel(f"time ({unit})")
        ax.set_ylabel("V")
        ax2 = ax.twinx()
        ax2.plot(t, np.abs(i) + 1e-15, "k:", label="|clamp current|")
        ax2.plot(t, np.abs(ich) + 1e-15, "m:", label="|channel current|")
        ax2.set_yscale("log")
        ax2.set_ylabel("A")
        ax2.legend(loc="center right")
    elif kind == "tlp":
        a = np.loadtxt(src, comments="#", skiprows=2)
        if a.ndim != 2 or a.shape[1] != 4:
            sys.exit(f"{src}: expected 4 columns v_tlp v_dut i_dut v_dut_max")
        ax.plot(a[:, 1], a[:, 2], "o-", label="70-90 ns average")
        ax.plot(a[:, 3], a[:, 2], "x:", label="peak voltage in the pulse")
        ax.axvline(11.2, color="r", ls="--", lw=0.8, label="11.2 V")
        ax.set_xlabel("clamp voltage (V)")
        ax.set_ylabel("TLP current (A)")
    else:
        sys.exit(f"unknown plot kind '{kind}' (allowed: hbm, ramp, tlp)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper right" if kind != "tlp" else "lower right")
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print(f"RESULT plot {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
