"""Harmonics from ngspice transient data (coherent FFT).

usage: harm.py OUT.csv F0 M NPER [--png OUT.png --title TEXT] PAV:FILE...
Each FILE is ngspice 'wrdata' output (time, v(pad)) linearized on a grid of M
points per period over NPER whole periods (M*NPER+1 points, the last one is
the first of the next period and is dropped).  The window is rectangular over
an integer number of periods, so harmonic k sits exactly on bin k*NPER.
Power of harmonic k into the 50 ohm load: |V_k|^2/(2*50), in dBm.
floor = largest bin that is not a harmonic, below 5.5 f0 (numerical floor).
hd2_hd3 = P3 - max(P2, floor).  settle = largest change of P1..P3 (those 10 dB
above the floor) between the two halves of the window.
Writes OUT.csv: pav_dBm,P1_dBm..P5_dBm,floor_dBm,HD2_dBc,HD3_dBc,hd2_hd3_dB,settle_dB
"""
import sys

import numpy as np

RL = 50.0


def spectrum(v, nper):
    x = np.fft.rfft(v) / len(v)
    amp = np.abs(x) * 2.0
    p = 10 * np.log10(amp ** 2 / (2 * RL) / 1e-3 + 1e-300)
    harm = [p[k * nper] for k in range(1, 6)]
    mask = np.ones(len(p), bool)
    mask[::nper] = False
    mask[0] = False
    mask[int(5.5 * nper):] = False
    return harm, p[mask].max()


def analyse(path, f0, m, nper):
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    n = m * nper
    if len(t) < n:
        sys.exit(f"{path}: {len(t)} samples, need {n} ({nper} periods x {m})")
    dt = np.diff(t[:n])
    if abs(dt.mean() * f0 * m - 1) > 1e-6 or dt.std() > 1e-3 * dt.mean():
        sys.exit(f"{path}: samples are not on the T/{m} grid (mean step {dt.mean():.6e} s)")
    v = v[:n]
    harm, floor = spectrum(v, nper)
    h1, f1 = spectrum(v[: n // 2], nper // 2)
    h2, f2 = spectrum(v[n // 2:], nper // 2)
    lim = max(f1, f2) + 10
    settle = max([abs(a - b) for a, b in zip(h1[:3], h2[:3]) if min(a, b) > lim] or [0.0])
    return harm, floor, settle


def main(argv):
    out, f0, m, nper = argv[0], float(argv[1]), int(argv[2]), int(argv[3])
    rest = argv[4:]
    png = title = None
    pts = []
    while rest:
        a = rest.pop(0)
        if a == "--png":
            png = rest.pop(0)
        elif a == "--title":
            title = rest.pop(0)
        else:
            pav, path = a.split(":", 1)
            pts.append((float(pav), path))
    if not pts:
        sys.exit("harm.py: no PAV:FILE given")
    rows = []
    for pav, path in sorted(pts):
        harm, floor, settle = analyse(path, f0, m, nper)
        p2 = max(harm[1], floor)
        rows.append([pav] + harm + [floor, harm[1] - harm[0], harm[2] - harm[0], harm[2] - p2, settle])
    hdr = "pav_dBm,P1_dBm,P2_dBm,P3_dBm,P4_dBm,P5_dBm,floor_dBm,HD2_dBc,HD3_dBc,hd2_hd3_dB,settle_dB"
    np.savetxt(out, np.array(rows), delimiter=",", header=hdr, comments="", fmt="%.6g")
    for r in rows:
        print(f"RESULT hd2_hd3_{r[0]:g} {r[9]:.6g}")
    if png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        a = np.array(rows)
        fig, ax = plt.subplots(figsize=(6.4, 4.8))
        for k in range(1, 6):
            ax.plot(a[:, 0], a[:, k], "o-", ms=3, label=f"H{k}")
        ax.plot(a[:, 0], a[:, 6], "k:", label="numerical floor")
        ax.axhline(-85, color="grey", ls="--", lw=0.8, label="thesis meas. floor -85 dBm")
        ax.set_xlabel("available input power P_av [dBm]")
        ax.set_ylabel("output power into 50 ohm load [dBm]")
        ax.set_ylim(max(-200, a[:, 6].min() - 10), a[:, 1].max() + 10)
        ax.set_title(title or "harmonics", fontsize=9)
        ax.grid(True, alpha=0.4)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(png, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1:])
