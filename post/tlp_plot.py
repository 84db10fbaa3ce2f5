"""TLP I-V plot.

usage: tlp_plot.py OUT.png TITLE CSV...
Each CSV (written by ::sp::tlp::sweep) has columns vcharge_V,v_V,i_A,vpk_V;
its file name carries the pulse width (tlp_100ns.csv).  Plots I against V
(averaged over 70..90 % of the pulse) for every width.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(out, title, *csvs):
    if not csvs:
        sys.exit("tlp_plot.py: no CSV given")
    fig, ax = plt.subplots(figsize=(6.4, 4.8))
    for c in csvs:
        d = np.genfromtxt(c, delimiter=",", names=True)
        m = re.search(r"(\d+)ns", os.path.basename(c))
        lab = f"{m.group(1)} ns" if m else os.path.basename(c)
        ax.plot(d["v_V"], d["i_A"], "o-", ms=3, label=lab)
    ax.set_xlabel("V(pad) - V(RET), averaged 70..90 % of width [V]")
    ax.set_ylabel("I(pad) [A]")
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.4)
    ax.legend(title="pulse width")
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print(f"RESULT png {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
