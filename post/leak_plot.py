"""Leakage against temperature.

usage: leak_plot.py LEAK.csv OUT.png TITLE
LEAK.csv columns: temp_C,ipad_A,iret_A,isub_A (currents out of each source).
Plots |I| on a log scale for the pad, RET and SUB sources.
"""
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(csv, out, title):
    d = np.genfromtxt(csv, delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(6.4, 4.8))
    for col, lab in (("ipad_A", "pad (leak_27/leak_125)"), ("iret_A", "RET = VDD"), ("isub_A", "SUB")):
        y = np.abs(d[col])
        ax.semilogy(d["temp_C"], np.where(y > 0, y, np.nan), "o-", ms=4, label=f"|I| {lab}")
    ax.axhline(1e-9, color="C3", ls="--", lw=0.8, label="leak_27 limit 1 nA (27 C)")
    ax.axhline(50e-9, color="C4", ls="--", lw=0.8, label="leak_125 limit 50 nA (125 C)")
    ax.set_xlabel("temperature [C]")
    ax.set_ylabel("current [A]")
    ax.axhline(2e-14, color="grey", ls=":", lw=0.8, label="numerical resolution ~2e-14 A (Rforce)")
    ax.set_title("\n".join(textwrap.wrap(title, 70)), fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:])
