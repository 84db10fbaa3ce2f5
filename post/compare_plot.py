"""Thesis comparison plot: C at 2.4 GHz and harmonics against series count.

usage: compare_plot.py COMPARE.csv OUT.png TITLE PAV...
COMPARE.csv columns: series,C_fF,thesis_meas_fF,thesis_sim_fF,t7_asym_pct and
per available power PAV (dBm): P2_PAV,P3_PAV,P5_PAV,P2t7_PAV (empty thesis
cells where the thesis gives no figure).
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(csv, out, title, *pavs):
    d = np.atleast_1d(np.genfromtxt(csv, delimiter=",", names=True))
    n = d["series"]
    fig, axs = plt.subplots(1, 1 + len(pavs), figsize=(5 * (1 + len(pavs)), 4.5))
    a1 = axs[0]
    a1.plot(n, d["C_fF"], "o-", label="this work (bulk SG13G2, sim)")
    a1.plot(n, d["thesis_meas_fF"], "s--", label="thesis measured (SOI)")
    a1.plot(n, d["thesis_sim_fF"], "^:", label="thesis simulated (SOI)")
    a1.set_xlabel("series count N (NxN stack)")
    a1.set_ylabel("C at 2.4 GHz [fF]")
    a1.set_ylim(bottom=0)
    a1.grid(True, alpha=0.4)
    a1.legend(fontsize=8)
    for ax, p in zip(axs[1:], pavs):
        ax.plot(n, d[f"P2_{p}"], "o-", label="P2 symmetric")
        ax.plot(n, d[f"P2t7_{p}"], "o--", label="P2 with Table 7 asymmetry")
        ax.plot(n, d[f"P3_{p}"], "s-", label="P3")
        ax.plot(n, d[f"P5_{p}"], "^-", label="P5")
        ax.axhline(-85, color="grey", ls="--", lw=0.8, label="thesis meas. floor -85 dBm")
        ax.set_xlabel("series count N (NxN stack)")
        ax.set_ylabel(f"harmonic power into 50 ohm at P_av = {p} dBm [dBm]")
        ax.grid(True, alpha=0.4)
        ax.legend(fontsize=8)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:])
