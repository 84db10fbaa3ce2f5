"""S-parameter post-processing (scikit-rf): C, Q, return loss, mismatch loss.

usage: sparam.py FILE.s2p OUT.csv [OUT.png TITLE]
Prints 'RESULT cpad_2g4 <fF>' and 'RESULT rl_5g <dB>' (and q_2g4, ml_2g4);
writes the per-frequency table (f, C, Q, RL, ML) to OUT.csv and, when OUT.png
is given, C and Q against frequency.  Formulas: "Characterization, Modeling
And Implementation Of ESD Protection Of An RF Circuit", sections 1.7 and 3.3.
S-parameters that are not finite (a deck whose models gave no solution) are
refused with a message, before any figure is written.
"""
import sys
import numpy as np
import skrf as rf


def main(s2p, out, png=None, title=None):
    n = rf.Network(s2p)
    bad = ~np.all(np.isfinite(n.s.reshape(len(n.f), -1)), axis=1)
    if bad.any():
        sys.exit(f"{s2p}: S-parameters not finite (NaN or inf) at {int(bad.sum())} of {len(n.f)} frequencies, "
                 f"from {n.f[bad][0]/1e9:g} GHz: the deck's models gave no solution")
    f = n.f
    z21 = n.z[:, 1, 0]
    c = -1.0 / (2 * np.pi * f * np.imag(z21))
    q = -np.imag(z21) / np.real(z21)
    g = np.abs(n.s[:, 0, 0])
    rl = -20 * np.log10(g)
    ml = 1.0 / (1.0 - g ** 2)
    np.savetxt(out, np.column_stack([f, c * 1e15, q, rl, ml]), delimiter=",",
               header="f_Hz,C_fF,Q,RL_dB,ML", comments="", fmt="%.6g")

    def at(x, fx):
        i = int(np.argmin(np.abs(f - fx)))
        if abs(f[i] - fx) > 1e6:
            sys.exit(f"{s2p}: no frequency point at {fx/1e9} GHz")
        return x[i]

    print(f"RESULT cpad_2g4 {at(c, 2.4e9) * 1e15:.6g}")
    print(f"RESULT rl_5g {at(rl, 5e9):.6g}")
    print(f"RESULT q_2g4 {at(q, 2.4e9):.6g}")
    print(f"RESULT ml_2g4 {at(ml, 2.4e9):.6g}")
    if png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6.4, 4.8))
        ax.plot(f / 1e9, c * 1e15, "C0-", label="C")
        ax.set_xlabel("frequency [GHz]")
        ax.set_ylabel("C = -1/(2 pi f Im Z21) [fF]", color="C0")
        ax.set_ylim(0, 1.2 * np.nanmax(c * 1e15))
        ax.ticklabel_format(axis="y", useOffset=False)
        ax.axvline(2.4, color="grey", ls=":", lw=0.8)
        ax2 = ax.twinx()
        ax2.semilogy(f / 1e9, q, "C1-", label="Q")
        ax2.set_ylabel("Q = -Im Z21 / Re Z21", color="C1")
        ax.set_title(title or s2p, fontsize=9)
        ax.grid(True, alpha=0.4)
        fig.tight_layout()
        fig.savefig(png, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:])
