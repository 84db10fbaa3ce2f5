"""hd2_hd3 bounded over ngspice's charge step in ddnwpsub's area element.

usage: tub_step.py OUT.csv F0 M NPER ZH K SUBV PAD.dat TUBS.dat NAME:VTH:DQ...

ngspice writes a level-1 junction's sidewall charge in forward bias with the
bottom junction's F1 (stack/bench/tub.tcl): ddnwpsub's doutcaparea element
then steps its charge by DQ (coulomb, measured by ::sp::tub::steps) each time
its forward bias crosses VTH (volts).  The step is ngspice's, not the kit
model's.  Over a window of NPER periods a tub that crosses c times injects
charge impulses +-DQ, whose current at any harmonic k has the amplitude
    |(2 / (NPER T)) sum_j s_j DQ exp(-j k w t_j)|  <=  2 |DQ| c / (NPER T),
and the pad's voltage at a harmonic moves by about ZH times the sum of these
over the tubs (ZH: the source and load in parallel, 25 ohm; a passive stack
in shunt, admittance with a real part >= 0, only lowers the pad's impedance
at that harmonic).  The stack's nonlinear elements also convert the injected
current between harmonics, which this does not bound: measured, the effect
of such a step reached 1.04 times ZH x the sum on a lone junction (a
sidewall step of an own card against the same card without it) and 0.48
times on the 4x4 at ff (charge pulses of the step's size injected at the
pad-end tub's crossings; tests/tub_harm.test holds both).  The bound takes
delta = K x ZH x the sum, K = 2, against the row: |V2| + delta and
|V3| - delta,
    hd2_hd3_bound = P(|V3| - delta) - max(P(|V2| + delta), floor).

PAD.dat: ngspice wrdata (time, v(pad)) on the T/M grid (as post/harm.py).
TUBS.dat: wrdata of the tubs' cathode nodes (time, v, time, v, ...) on the
same grid, in the order of the NAME:VTH:DQ arguments; forward bias = SUBV -
v.  Crossings are counted over the window's M*NPER samples, circularly (the
window is whole periods).
Writes OUT.csv (one row: the run's and the bound's hd2_hd3, delta, |V2|,
|V3|, crossings) and OUT with .tubs.csv (per tub: name, vth, dq, crossings,
greatest forward bias).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harm  # noqa: E402

RL = harm.RL


def volts(p_dbm):
    """Amplitude (V) of a harmonic of power p_dbm (dBm) into RL."""
    return np.sqrt(2.0 * RL * 1e-3 * 10.0 ** (p_dbm / 10.0))


def dbm(v):
    """Power (dBm) into RL of amplitude v (V); -inf for v <= 0."""
    if v <= 0:
        return float("-inf")
    return 10.0 * np.log10(v * v / (2.0 * RL) / 1e-3)


def crossings(u, vth):
    """Number of times the periodic sample list u crosses vth."""
    s = np.sign(u - vth)
    s[s == 0] = 1
    return int(np.count_nonzero(s != np.roll(s, 1)))


def bound(harms, floor, delta):
    """(run, bound) hd2_hd3 in dB from the harmonics' powers (dBm), the
    numerical floor (dBm) and delta (V)."""
    p2, p3 = harms[1], harms[2]
    run = p3 - max(p2, floor)
    v2b = volts(p2) + delta
    v3b = volts(p3) - delta
    return run, dbm(v3b) - max(dbm(v2b), floor)


def fail(msg):
    sys.exit(f"tub_step.py: {msg}")


def main(argv):
    if len(argv) < 10:
        fail("usage: OUT.csv F0 M NPER ZH K SUBV PAD.dat TUBS.dat NAME:VTH:DQ...")
    out = argv[0]
    try:
        f0, m, nper = float(argv[1]), int(argv[2]), int(argv[3])
        zh, k, subv = float(argv[4]), float(argv[5]), float(argv[6])
    except ValueError as e:
        fail(f"F0 M NPER ZH K SUBV: {e}")
    if f0 <= 0 or m < 2 or nper < 1 or zh <= 0 or k < 1:
        fail(f"F0 {f0}, M {m}, NPER {nper}, ZH {zh}, K {k}: need F0 > 0, M >= 2, NPER >= 1, ZH > 0, K >= 1")
    pad, tubs = argv[7], argv[8]
    specs = []
    for a in argv[9:]:
        parts = a.split(":")
        if len(parts) != 3:
            fail(f"tub '{a}': expected NAME:VTH:DQ")
        try:
            specs.append((parts[0], float(parts[1]), float(parts[2])))
        except ValueError:
            fail(f"tub '{a}': VTH and DQ must be numbers")
    harms, floor, _settle = harm.analyse(pad, f0, m, nper)
    n = m * nper
    try:
        d = np.loadtxt(tubs, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"{tubs}: {e}")
    if d.shape[1] != 2 * len(specs):
        fail(f"{tubs}: {d.shape[1]} columns, expected {2 * len(specs)} (time and voltage of {len(specs)} tubs)")
    if d.shape[0] < n:
        fail(f"{tubs}: {d.shape[0]} samples, need {n} ({nper} periods x {m})")
    padt = np.loadtxt(pad, ndmin=2)[:n, 0]
    if np.max(np.abs(d[:n, 0] - padt)) > 1e-6 / (f0 * m):
        fail(f"{tubs}: its time grid is not the pad's ({pad})")
    T = 1.0 / f0
    rows = []
    inj = 0.0
    total = 0
    for i, (name, vth, dq) in enumerate(specs):
        u = subv - d[:n, 2 * i + 1]
        c = crossings(u, vth)
        total += c
        inj += 2.0 * abs(dq) * c / (nper * T)
        rows.append((name, vth, dq, c, float(u.max())))
    delta = k * zh * inj
    run, bnd = bound(harms, floor, delta)
    with open(out, "w") as fh:
        fh.write("hd2_hd3_run_dB,hd2_hd3_bound_dB,delta_V,V2_V,V3_V,crossings\n")
        fh.write(f"{run:.6g},{bnd:.6g},{delta:.6g},{volts(harms[1]):.6g},{volts(harms[2]):.6g},{total}\n")
    with open(os.path.splitext(out)[0] + ".tubs.csv", "w") as fh:
        fh.write("tub,vth_V,dq_C,crossings,fwd_max_V\n")
        for r in rows:
            fh.write(f"{r[0]},{r[1]:.6g},{r[2]:.6g},{r[3]},{r[4]:.6g}\n")
    print(f"RESULT hd2_hd3_run {run:.6g}")
    print(f"RESULT hd2_hd3_bound {bnd:.6g}")
    print(f"RESULT delta {delta:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
