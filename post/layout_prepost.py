"""Pre- against post-layout S-parameter figures of a stack (issue 5).

usage: layout_prepost.py OUT.png TITLE LABEL=sp.csv [LABEL=sp.csv ...]
Each sp.csv is the per-frequency table of post/sparam.py (f, C, Q, RL, ML);
LABEL names the view and corner (e.g. 'schematic tt 27 C').  Plots the shunt
capacitance and the return loss against frequency, with the spec limits
(cpad_2g4 <= 200 fF at 2.4 GHz, rl_5g >= 15 dB at 5 GHz).
"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(out, title, pairs):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(11, 4.2))
    for p in pairs:
        label, path = p.split("=", 1)
        d = np.genfromtxt(path, delimiter=",", names=True)
        ls = "--" if label.startswith("schematic") else "-"
        a1.plot(d["f_Hz"] / 1e9, d["C_fF"], ls, label=label)
        a2.plot(d["f_Hz"] / 1e9, d["RL_dB"], ls, label=label)
    a1.plot([2.4], [200], "kv", label="cpad_2g4 limit 200 fF")
    a2.plot([5.0], [15], "k^", label="rl_5g limit 15 dB")
    a1.set_xlabel("f (GHz)"); a1.set_ylabel("C (fF)"); a1.grid(True, alpha=0.3)
    a2.set_xlabel("f (GHz)"); a2.set_ylabel("return loss (dB)"); a2.grid(True, alpha=0.3)
    a2.set_ylim(5, 40)
    a1.legend(fontsize=7); a2.legend(fontsize=7)
    fig.suptitle(title)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print("RESULT png", out)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
