"""S-parameter post-processing (scikit-rf): C, Q, return loss, mismatch loss.

usage: sparam.py FILE.s2p OUT.csv
Prints 'RESULT cpad_2g4 <fF>' and 'RESULT rl_5g <dB>'; writes the per-frequency
table to OUT.csv.  Formulas: mehmood2013 sections 1.7 and 3.3.
"""
import sys
import numpy as np
import skrf as rf


def main(s2p, out):
    n = rf.Network(s2p)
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


if __name__ == "__main__":
    main(*sys.argv[1:])
