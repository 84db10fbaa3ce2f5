"""Mux on-resistance against signal voltage (issue 7).

usage: mux_ron.py OUT.png VIEW CORNER:TEMP:CSV...
Each CSV is ngspice wrdata output (single scale, vector names): columns
v-sweep (signal voltage, V) and ron (ohm).  One curve per corner, corner and
temperature in the legend; the 50 ohm limit (spec mux_ron) drawn.
Prints 'RESULT plot OUT.png'.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(out, view, *items):
    if not items:
        sys.exit("mux_ron.py: no CORNER:TEMP:CSV given")
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    for it in items:
        corner, temp, csv = it.split(":", 2)
        d = np.loadtxt(csv, skiprows=1)
        if d.ndim != 2 or d.shape[1] < 2:
            sys.exit(f"mux_ron.py: {csv}: expected two columns (V, Ron)")
        ax.plot(d[:, 0], d[:, 1], label=f"{corner}, {temp} C (worst {d[:, 1].max():.1f} ohm)")
    ax.axhline(50, color="r", ls="--", lw=1, label="limit 50 ohm (mux_ron)")
    ax.set_xlabel("signal voltage A = B [V]  (VDD = 3.3 V, SEL = 1)")
    ax.set_ylabel("Ron [ohm]")
    ax.set_ylim(bottom=0)
    ax.set_title(f"Kelvin-sense mux slice: Ron vs signal, view {view}\n"
                 "TG nmos 160/0.6 um + pmos 260/0.4 um, sg13_hv", fontsize=9)
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    print(f"RESULT plot {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
