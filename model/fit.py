"""Fit of the stack behavioural model (model/stackpad_bm.va); post-processing only.

usage:
  fit.py pfail FINGERS FINGER_W FINGER_L PITCH WNW LNW TW_S TEMP_C
        thermal failure power of one stack diode and of one n-well tub in
        breakdown for a rectangular pulse of TW_S seconds (prints RESULT
        pfail_diode_W, zth_diode_KpW, pfail_tub_W, zth_tub_KpW)
  fit.py kitcheck CSV FINGERS FINGER_W FINGER_L PITCH TEMP_C
        peak temperature rise (thermal model) of a kit ESD diode for the power
        waveform in CSV (t_s, p_W); prints RESULT peak_W, maxdT_K, limit_K
  fit.py fit DIR OUT.tsv
        reads DIR/meta.tsv and DIR/<corner>/{cv.csv, dc_iv.csv, dc_sub.csv,
        tlp_<w>ns_<pol>.csv} (written by model/model.tcl from transistor-level
        ngspice runs), fits the model per corner and writes the parameter set
        OUT.tsv, DIR/fit_report.txt and DIR/fit_*.png

Failure energy: physical basis (the kit gives none)
  Thermal failure (Wunsch-Bell): a stack diode fails when the hottest point of
  its heated silicon reaches T_CRIT = 1688 K, the melting point of silicon
  (the lattice-temperature failure criterion of ESD device simulation).  The
  heat source is where a forward p+/n-well diode dissipates at ESD currents:
  the n-well under and beside each p+ finger, between the p+ stripe and its
  n+ well taps.  Modelled as FINGERS stripes of width finger_l + 2*0.30 um
  (p+ plus both p+/n+ gaps, lib/geometry.tcl) at the finger pitch, finger_w
  long and D_HEAT = 1.0 um deep (the n-well below the shallow trench the
  current passes under), with uniform power density, at the surface of a
  semi-infinite silicon body with an adiabatic top (oxide; heat sinking by
  the metal is neglected, which is conservative).  The temperature at the
  centre of the middle finger for a constant power P from t = 0 is the
  closed-form superposition of point sources (image source for the adiabatic
  top, Carslaw & Jaeger):
      dT(t) = P/(rho_c*Vol) * int_0^t prod_axes [box factor of erf(.../(2 sqrt(D s)))] ds
  with the Wunsch-Bell constants of silicon K_SI = 1.5 W/(cm K),
  RHO_C = 1.63 J/(cm^3 K) (Wunsch & Bell 1968; constant-property model).
  Short pulses: adiabatic (P_f ~ 1/t); pulses longer than the stripe and
  depth diffusion times: Wunsch-Bell region (P_f ~ t^-1/2) and then 2-D/3-D
  spreading.  The book "High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies",
  section 3.1 (Figure 3.8), finds for pn-diodes a P_f
  slope of about -0.8 on a log-log scale in the ESD range (E_f ~ t^0.2),
  between the adiabatic and Wunsch-Bell slopes, and failure levels per area
  that do not depend on the voltage class; its figure gives per-area levels
  in arbitrary units only, so the absolute level here comes from the thermal
  model and the slope is compared with that book's section 3.1 (report).
  E_f of the stack at a TLP width t_w: ns diodes of the conducting string
  each fail at P_f(t_w) (identical diodes share the string power), so the
  string fails at a string power ns*P_f(t_w): It2(t_w) is read off the
  transistor-level TLP I-V at that width, E_f = Vt2*It2*t_w (that book,
  section 3.1's definition, strings only, force metal excluded as in the
  model), and E_f(t_w) = efa + ef0*(t_w/100 ns)^0.5 + pss*t_w is fitted to
  the TLP widths (non-negative least squares on the relative error).  The
  three terms are Dwyer's three regions (that book's section 4.2 cites them):
  the adiabatic energy efa (short pulses, E_f flat), the Wunsch-Bell power
  law (P_f ~ t^-1/2, that book's equation 4.2 within the Wunsch-Bell region) and the
  steady-state failure power pss (long pulses, P_f flat).  The 10 ns..1 us
  widths span all three, so one power law over them misses by up to 17 %
  (4x4, tt); that book's section 4.2.1: "the fitting function of failure power does not
  have to follow the power law".
"""
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares, nnls
from scipy.special import erf

T_CRIT = 1688.0        # K, silicon melting point
K_SI = 1.5             # W/(cm K)
RHO_C = 1.63           # J/(cm^3 K)
D_SI = K_SI / RHO_C    # cm^2/s
D_HEAT = 1.0e-4        # cm, heated depth
GAP = 0.30             # um, p+ to n+ spacing (lib/geometry.tcl PN_SP)
ION = 0.05             # A, turn-on current of the failure limit (t0 detection)
FC = 0.5
Q = 1.602176634e-19
KB = 1.380649e-23


# ---------------------------------------------------------------- thermal model
def ef_law(t, efa, ef0, mef, pss):
    """E_f(t_w) of the model (stackpad_bm.va): efa + ef0 (t_w/100 ns)^mef + pss t_w."""
    return efa + ef0 * (np.asarray(t) / 100e-9) ** mef + pss * np.asarray(t)


def ef_fit(tws, efs):
    """Fit efa, ef0, pss >= 0 (mef = 0.5, Wunsch-Bell) to E_f at the TLP widths,
    minimising the relative error.  Fewer than three widths: the Wunsch-Bell
    term alone."""
    mef = 0.5
    if len(tws) < 3:
        ef0 = float(np.exp(np.mean(np.log(efs / (tws / 100e-9) ** mef))))
        return 0.0, ef0, mef, 0.0
    A = np.vstack([np.ones_like(tws), (tws / 100e-9) ** mef, tws / 100e-9]).T / efs[:, None]
    x, _ = nnls(A, np.ones_like(efs))
    return float(x[0]), float(x[1]), mef, float(x[2] / 100e-9)


def zth_boxes(t, xs, w, b, x0):
    """Temperature rise per watt (K/W) at (x0, 0, 0) after a constant power
    step of length t (s): equal boxes of width w (cm, centred at xs), length b
    and depth D_HEAT below the adiabatic surface, uniform power density."""
    t = np.atleast_1d(np.asarray(t, float))
    vol = len(xs) * w * b * D_HEAT
    s = np.logspace(-16, math.log10(max(t.max(), 1e-15)), 6000)
    sq = 2 * np.sqrt(D_SI * s)
    fx = sum(0.5 * (erf((xc - x0 + w / 2) / sq) - erf((xc - x0 - w / 2) / sq)) for xc in xs)
    f = fx * erf(b / 2 / sq) * erf(D_HEAT / sq)
    F = np.concatenate([[1e-16], 1e-16 + np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(s))])
    return np.interp(t, s, F) / (RHO_C * vol)


def zth_diode(t, fingers, finger_w, finger_l, pitch):
    """Stack diode: the heated n-well stripes of its fingers; hottest finger."""
    um = 1e-4
    xs = [(k - (fingers - 1) / 2.0) * pitch * um for k in range(fingers)]
    return zth_boxes(t, xs, (finger_l + 2 * GAP) * um, finger_w * um, xs[fingers // 2])


def zth_tub(t, wnw, lnw):
    """n-well tub in reverse breakdown to the substrate: its footprint, heated
    from the surface down to D_HEAT (a shallow source: conservative; the
    real junction lies at the tub bottom)."""
    um = 1e-4
    return zth_boxes(t, [0.0], wnw * um, lnw * um, 0.0)


def pfail(fingers, finger_w, finger_l, pitch, tw, temp_c):
    z = zth_diode(tw, fingers, finger_w, finger_l, pitch)
    return (T_CRIT - (temp_c + 273.15)) / z, z


def pfail_tub(wnw, lnw, tw, temp_c):
    z = zth_tub(tw, wnw, lnw)
    return (T_CRIT - (temp_c + 273.15)) / z, z


# ---------------------------------------------------------------- model mirror
def qdep(v, vj, m, fc=FC):
    v = np.asarray(v, float)
    lo = v < fc * vj
    out = np.empty_like(v)
    out[lo] = vj / (1 - m) * (1 - (1 - v[lo] / vj) ** (1 - m))
    f1 = vj / (1 - m) * (1 - (1 - fc) ** (1 - m))
    f2 = (1 - fc) ** (1 + m)
    f3 = 1 - fc * (1 + m)
    vh = v[~lo]
    out[~lo] = f1 + (f3 * (vh - fc * vj) + m / (2 * vj) * (vh * vh - (fc * vj) ** 2)) / f2
    return out


def qstring(v, cj, ns, p):
    """Junction charge of a string of ns junctions at string voltage v
    (anode - cathode): forward, equal division (ns*cj*qdep(v/ns)); reverse,
    the leakage balance puts nearly all of v on the last junction: own
    shape (vjr, mr) with the same C at 0 V."""
    v = np.asarray(v, float)
    out = np.empty_like(v)
    fw = v >= 0
    out[fw] = cj * ns * qdep(v[fw] / ns, p["vj"], p["mj"])
    vr = v[~fw]
    out[~fw] = cj * p["vjr"] / (1 - p["mr"]) * (1 - (1 - vr / p["vjr"]) ** (1 - p["mr"]))
    return out


def charges(S, R, B, p, ns, rb, strings=True):
    """Terminal charges (Q_S, Q_R, Q_B) of the model (quasi-static)."""
    v = S - R
    qf = qstring(v, p["cj_f"], ns, p) if strings else 0.0
    qb = qstring(-v, p["cj_f"] * rb, ns, p) if strings else 0.0
    qps = p["ctub"] * qdep(B - S, p["vjs"], p["ms"])
    qrs = p["ctub"] * qdep(B - R, p["vjs"], p["ms"])
    for k in range(1, int(ns)):
        x = k / ns
        qk = 2 * p["cti"] * qdep(B - R - x * v, p["vji"], p["mti"])
        qps = qps + x * qk
        qrs = qrs + (1 - x) * qk
    return qf - qb - qps, -qf + qb - qrs, qps + qrs


def cmatrix(vpr, vrs, p, ns, rb, cond=None, f=None, h=1e-4):
    """C_PR, C_PS, C_RS of the model at V(S)-V(R)=vpr, V(R)-V(B)=vrs, as
    Im(Y)/w.  Without cond: quasi-static.  With cond = (q_f, q_b, nvt) and
    frequencies f: each string as its junction (conductance g at its DC
    point, capacitance C) in series with rs, Y = 1/(rs + 1/(g + jwC))."""
    vpr = np.asarray(vpr, float)
    vrs = np.asarray(vrs, float)
    B = np.zeros_like(vpr)
    R = vrs
    S = vrs + vpr
    st = cond is None
    dS_dR = (charges(S, R + h, B, p, ns, rb, st)[0] - charges(S, R - h, B, p, ns, rb, st)[0]) / (2 * h)
    dS_dB = (charges(S, R, B + h, p, ns, rb, st)[0] - charges(S, R, B - h, p, ns, rb, st)[0]) / (2 * h)
    dR_dB = (charges(S, R, B + h, p, ns, rb, st)[1] - charges(S, R, B - h, p, ns, rb, st)[1]) / (2 * h)
    cpr = -dS_dR
    if cond is not None:
        qf, qb, nvt = cond
        w = 2 * np.pi * np.asarray(f, float)
        for sgn, q, cj in ((1, qf, p["cj_f"]), (-1, qb, p["cj_f"] * rb)):
            vs = np.maximum(sgn * vpr, 0.0)
            i0 = i_string(vs, q, ns, nvt)
            vj = vs - i0 * q["rs"]
            gd = (dlaw(vj + 1e-4, q["is"], ns * q["n"], q["ikf"], q["isr"], nvt)
                  - dlaw(vj - 1e-4, q["is"], ns * q["n"], q["ikf"], q["isr"], nvt)) / 2e-4
            vv = sgn * vpr
            cj_v = (qstring(vv + h, cj, ns, p) - qstring(vv - h, cj, ns, p)) / (2 * h)
            ys = 1.0 / (q["rs"] + 1.0 / (gd + 1j * w * cj_v))
            cpr = cpr + ys.imag / w
    return cpr, -dS_dB, -dR_dB


def dlaw(vj, iss, n, ikf, isr, nvt):
    ii = iss * (np.exp(np.minimum(vj / (n * nvt), 80)) - 1)
    pos = ii > 0
    ii[pos] = ii[pos] / (1 + np.sqrt(ii[pos] / ikf))
    return ii + isr * (np.exp(np.minimum(vj / (2 * n * nvt), 80)) - 1)


def bisect(fun, lo, hi, n=70):
    """Vectorised bisection of an increasing function: fun(x) = 0."""
    lo = np.array(lo, float)
    hi = np.array(hi, float)
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        up = fun(mid) > 0
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    return 0.5 * (lo + hi)


def i_string(vs, q, ns, nvt):
    """String current at string voltage vs >= 0 (junctions + rs)."""
    vs = np.maximum(np.asarray(vs, float), 0.0)
    vj = bisect(lambda x: x + dlaw(x.copy(), q["is"], ns * q["n"], q["ikf"], q["isr"], nvt) * q["rs"] - vs,
                np.zeros_like(vs), vs.copy())
    return dlaw(vj, q["is"], ns * q["n"], q["ikf"], q["isr"], nvt)


def v_subpath(i, t, nvt):
    """Voltage of the substrate path (one end tub in breakdown, SUB
    floating, the other end tub forward, 2 x rsub) at current i > 0."""
    i = np.asarray(i, float)
    y = np.maximum(i, 1e-30) * t["rbd"] / (t["nbvs"] * nvt)       # inverse softplus
    vb = t["bvs"] + t["nbvs"] * nvt * np.where(y > 30, y, np.log(np.expm1(np.minimum(y, 30))))
    vf = t["nsub"] * nvt * np.log1p(i / t["iss"])
    return vb + vf + 2 * i * t["rsub"]


def i_subpath(vs, t, nvt):
    vs = np.asarray(vs, float)
    li = bisect(lambda x: v_subpath(np.exp(x), t, nvt) - vs, np.full_like(vs, -70.0), np.full_like(vs, 7.0))
    out = np.exp(li)
    return np.where(out < 1e-29, 0.0, out)


def v_total(i, q, t, ns, nvt, rforce):
    """Model pad voltage at pad current i (SUB floating)."""
    i = np.asarray(i, float)
    return bisect(lambda v: i_string(v - i * rforce, q, ns, nvt) + i_subpath(v - i * rforce, t, nvt) - i,
                  np.zeros_like(i), np.full_like(i, 1.5 * ns + 30.0), n=50)


# ---------------------------------------------------------------- I/O
def read_csv(path):
    return np.genfromtxt(path, delimiter=",", names=True)


def read_meta(d):
    meta = {}
    with open(os.path.join(d, "meta.tsv")) as fh:
        next(fh)
        for line in fh:
            k, v = line.rstrip("\n").split("\t")
            meta[k] = v
    return meta


# ---------------------------------------------------------------- fits
def fit_cv(cv, ns, rb, geo, cond):
    data = np.vstack([cv["c_pr"], cv["c_ps"], cv["c_rs"]])
    keys = ["cj_f", "vj", "mj", "vjr", "mr", "ctub", "vjs", "ms", "cti", "vji", "mti"]
    c0 = 0.87e-15 * geo["ap"] / ns
    t0 = 0.1e-15 * geo["anw"]
    x0 = np.array([c0, 0.66, 0.33, 0.66, 0.33, t0, 0.45, 0.5, t0, 0.45, 0.5])
    lo = np.array([c0 / 5, 0.2, 0.05, 0.2, 0.05, 0.0, 0.1, 0.05, 0.0, 0.1, 0.05])
    hi = np.array([c0 * 5, 3.0, 0.95, 20.0, 0.95, t0 * 8, 3.0, 0.95, t0 * 8, 3.0, 0.95])
    scale = np.array([c0, 1, 1, 1, 1, t0, 1, 1, t0, 1, 1])

    def res(x):
        p = dict(zip(keys, x * scale))
        m = np.vstack(cmatrix(cv["vpr"], cv["vrs"], p, ns, rb, cond, cv["f_Hz"]))
        ref = np.maximum(np.abs(data), 0.02 * np.abs(data).max())
        return ((m - data) / ref).ravel()

    r = least_squares(res, x0 / scale, bounds=(lo / scale, hi / scale))
    p = dict(zip(keys, r.x * scale))
    m = np.vstack(cmatrix(cv["vpr"], cv["vrs"], p, ns, rb, cond, cv["f_Hz"]))
    return p, m


def fit_sub(v, i, nvt):
    """Forward end-tub diodes (iss, nsub, rsub) from the SUB-above-PAD=RET
    sweep (two end tubs in parallel; the inner tubs' share is absorbed)."""
    sel = (i > 1e-6) & (v > 0.2)
    v, i = v[sel], i[sel]

    def model(x, ii):
        iss, n, rsub = math.exp(x[0]), x[1], x[2]
        return n * nvt * np.log1p(ii / 2 / iss) + ii / 2 * rsub

    r = least_squares(lambda x: (model(x, i) - v) / 0.01, [math.log(1e-14), 1.0, 0.05],
                      bounds=([-80, 0.8, 0.0], [-10, 3.0, 100]))
    t = {"iss": math.exp(r.x[0]), "nsub": r.x[1], "rsub": max(r.x[2], 1e-4)}
    return t, float(np.max(np.abs(model(r.x, i) - v)))


def fit_cond(pv, pi, w, dc, ns, nvt, rforce, geo, ratio, t, fit_bv):
    """String law (is, n, ikf, isr, rs) and, if fit_bv, the tub breakdown
    (bvs, nbvs) from I-V points (pad voltage pv, current pi > 0): residual
    in log current at the measured voltage."""
    area = geo["ap"] * ratio
    x0 = [math.log(4.911e-19 * area), 1.04, math.log(0.01 * area), math.log(5.4e-15 * area), ns * 289.6 / area]
    # n within 0.95..1.3 (kit 1.04), ikf and rs within a factor 5 of the
    # kit's area scaling: where the
    # substrate path clamps the stack the string's high-current end is not
    # seen by the data
    lo = [x0[0] - 15, 0.95, x0[2] - math.log(5), x0[3] - 20, x0[4] / 5]
    hi = [x0[0] + 15, 1.3, x0[2] + math.log(5), x0[3] + 10, x0[4] * 5]
    if fit_bv:
        x0 += [10.5, 2.0, 0.1]
        lo += [3.0, 0.5, 1e-3]
        hi += [30.0, 40.0, 10.0]

    def unpack(x):
        q = {"is": math.exp(x[0]), "n": x[1], "ikf": math.exp(x[2]), "isr": math.exp(x[3]), "rs": x[4]}
        tt = dict(t)
        if fit_bv:
            tt["bvs"], tt["nbvs"], tt["rbd"] = x[5], x[6], x[7]
        return q, tt

    def res(x, sel=slice(None), sub=True):
        q, tt = unpack(x)
        vs = pv[sel] - pi[sel] * rforce
        im = i_string(vs, q, ns, nvt) + (i_subpath(vs, tt, nvt) if sub else 0.0)
        return w[sel] * (np.log(np.maximum(im, 1e-30)) - np.log(pi[sel])) / 0.02

    # stage 1: the string alone, on the DC points (at most 11 V: below the
    # substrate path's onset, about bvs + 0.8 V); too few points: kit scaling
    low = dc
    x0 = np.array(x0, float)
    if low.sum() >= 5:
        r1 = least_squares(lambda x: res(np.concatenate([x, x0[5:]]), low, False), x0[:5],
                           bounds=(lo[:5], hi[:5]), x_scale="jac")
        x0[:5] = r1.x
    # stage 2: all points; is, n and isr stay at the stage-1 values when the
    # DC points set them (the TLP points mostly see rs, ikf and the tub path)
    free = np.ones(len(x0), bool)
    if low.sum() >= 5:
        free[[0, 1, 3]] = False
    lo2, hi2 = np.array(lo, float), np.array(hi, float)
    r = least_squares(lambda xf: res(np.where(free, np.zeros_like(x0), x0) + _scatter(xf, free, len(x0))),
                      x0[free], bounds=(lo2[free], hi2[free]), x_scale="jac")
    return unpack(np.where(free, 0, x0) + _scatter(r.x, free, len(x0)))


def _scatter(xf, free, n):
    out = np.zeros(n)
    out[free] = xf
    return out


def failure_point(v, i, q, t, ns, nvt, rforce, pf_d, pf_t):
    """First TLP point where a stack diode or the breakdown tub reaches its
    failure power; interpolated. Returns (It2, Vt2, element) or None."""
    o = np.argsort(i)
    v, i = v[o], i[o]
    vs = v - i * rforce
    istr = np.minimum(i_string(vs, q, ns, nvt), i)
    isub = i - istr
    pd = istr * vs / ns
    vf = t["nsub"] * nvt * np.log1p(isub / t["iss"])
    pt = isub * np.maximum(vs - vf, 0)
    ratio = np.maximum(pd / pf_d, pt / pf_t)
    if ratio.max() < 1:
        return None
    k = int(np.argmax(ratio >= 1))
    if k == 0:
        return None
    a = (math.log(1) - math.log(ratio[k - 1])) / (math.log(ratio[k]) - math.log(ratio[k - 1]))
    it2 = i[k - 1] + a * (i[k] - i[k - 1])
    vt2 = v[k - 1] + a * (v[k] - v[k - 1])
    elem = "diode" if pd[k] / pf_d >= pt[k] / pf_t else "tub"
    return it2, vt2, elem


# ---------------------------------------------------------------- main fit
def do_fit(d, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    meta = read_meta(d)
    name = meta["name"]
    ns = int(meta["series"])
    fingers = int(meta["fingers"])
    fw, fl = float(meta["finger_w"]), float(meta["finger_l"])
    fb, fwb = int(meta["fingers_bwd"]), float(meta["finger_w_bwd"])
    pitch = float(meta["pitch"])
    rforce = float(meta["rforce"])
    widths = [float(x) for x in meta["widths_ns"].split(",")]
    corners = meta["corners"].split(",")
    # tub geometry as lib/geometry.tcl
    wact = fingers * pitch + 0.36
    geo = {"ap": fingers * fw * fl,
           "anw": (wact + 1.24) * (fw + 1.0 + 1.24)}
    rb = (fb * fwb) / (fingers * fw)

    rows = []          # corner param value unit note
    rep = [f"Behavioural model fit of stack {name} (series {ns}, {fingers} fingers "
           f"{fw} x {fl} um; backward {fb} x {fwb} um), model/stackpad_bm.va",
           f"data: transistor-level ngspice runs in {d}/<corner> (form {meta['form']})", ""]
    summary = {}
    figc, axc = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.8), squeeze=False)
    figi, axi = plt.subplots(1, 2, figsize=(10, 4))
    fige, axe = plt.subplots(figsize=(6.4, 4.6))
    for ci, corner in enumerate(corners):
        temp = float(meta["temp_" + corner])
        nvt = KB * (temp + 273.15) / Q
        cd = os.path.join(d, corner)
        rep.append(f"[corner {corner}, {temp:g} C]")
        # ---- conduction: tub diodes first (forward sweep), then the forward
        # string with the tub breakdown (positive data), then the backward
        # string (negative data)
        sub = read_csv(os.path.join(cd, "dc_sub.csv"))
        tub, esub = fit_sub(sub["v"], sub["i"], nvt)
        tub.update({"bvs": 10.5, "nbvs": 2.0, "rbd": 0.1})
        iv = read_csv(os.path.join(cd, "dc_iv.csv"))
        tlp = {"f": read_csv(os.path.join(cd, "tlp_100ns_pos.csv")),
               "b": read_csv(os.path.join(cd, "tlp_100ns_neg.csv"))}
        fits = {}
        for sgn, ratio, tag in ((1, 1.0, "f"), (-1, rb, "b")):
            tl = tlp[tag]
            # above 0.3 uA: below it the bench's 1 GOhm SUB resistor (up to
            # 11 nA) is more than a few % of the current
            sel = (sgn * iv["v"] > 0) & (sgn * iv["i"] > 3e-7)
            pv = np.concatenate([sgn * iv["v"][sel], tl["v_V"]])
            pi = np.concatenate([sgn * iv["i"][sel], tl["i_A"]])
            w = np.concatenate([np.ones(sel.sum()), np.full(len(tl), 4.0)])
            ok = pi > 0
            dc = np.concatenate([np.ones(sel.sum(), bool), np.zeros(len(tl), bool)])
            q, tub2 = fit_cond(pv[ok], pi[ok], w[ok], dc[ok], ns, nvt, rforce, geo, ratio, tub, tag == "f")
            if tag == "f":
                tub = tub2
            vm = v_total(tl["i_A"], q, tub, ns, nvt, rforce)
            q["err_tlp"] = float(np.max(np.abs(vm / tl["v_V"] - 1)) * 100)
            ndc = int(sel.sum())
            if ndc:
                vmd = v_total(pi[ok][:ndc], q, tub, ns, nvt, rforce)
                q["err_dc"] = float(np.max(np.abs(vmd - pv[ok][:ndc])) * 1000)
            else:
                q["err_dc"] = float("nan")
            fits[tag] = q
            rep.append(f"  {'forward' if tag == 'f' else 'backward'} string: is {q['is']:.3e} A, "
                       f"n {q['n']:.4f} (per junction), ikf {q['ikf']:.3f} A, isr {q['isr']:.3e} A, "
                       f"rs {q['rs']:.3f} ohm; pad I-V max error {q['err_tlp']:.2f} % in V on the "
                       f"100 ns TLP points ({tl['i_A'].min():.2f} .. {tl['i_A'].max():.2f} A), " +
                       (f"{q['err_dc']:.1f} mV on the DC sweep (0.3 uA .. {pi[ok][:ndc].max()*1e3:.1f} mA)" if ndc else
                        "no DC point above 0.3 uA below 11 V (the string law below the TLP range is the kit-scaled start)"))
            ax = axi[0] if tag == "f" else axi[1]
            ax.plot(tl["v_V"], tl["i_A"], "o", ms=4, label=f"transistor TLP 100 ns, {corner} {temp:g} C")
            ii = np.linspace(1e-3, tl["i_A"].max(), 80)
            ax.plot(v_total(ii, q, tub, ns, nvt, rforce), ii, "-", label=f"model, {corner}")
        rep.append(f"  tub diodes (SUB above PAD = RET): iss {tub['iss']:.3e} A, nsub {tub['nsub']:.3f}, "
                   f"rsub {tub['rsub']:.4f} ohm; max error {esub*1e3:.1f} mV (1 uA .. {sub['i'].max():.2f} A); "
                   f"breakdown onset bvs {tub['bvs']:.3f} V, knee nbvs {tub['nbvs']:.3f}, rbd {tub['rbd']:.4f} ohm")
        # ---- C(V)
        cv = read_csv(os.path.join(cd, "cv.csv"))
        pc, mc = fit_cv(cv, ns, rb, geo, (fits["f"], fits["b"], nvt))
        data = np.vstack([cv["c_pr"], cv["c_ps"], cv["c_rs"]])
        # pad capacitance in the tile configuration (RET and SUB AC ground):
        # C_PR + C_PS, model vs data, per frequency
        cpad_d = data[0] + data[1]
        cpad_m = mc[0] + mc[1]
        err = np.abs(cpad_m / cpad_d - 1) * 100
        f = cv["f_Hz"]
        near = np.abs(f - 2.4e9) == np.min(np.abs(f - 2.4e9))
        err_24 = float(err[near].max())
        err_all = float(err.max())
        rep.append(f"  C(V) fit: cj_f {pc['cj_f']*1e15:.2f} fF (string), "
                   f"vj {pc['vj']:.3f} V, mj {pc['mj']:.3f}, vjr {pc['vjr']:.3f} V, mr {pc['mr']:.3f}, "
                   f"end tubs {pc['ctub']*1e15:.2f} fF, vjs {pc['vjs']:.3f} V, ms {pc['ms']:.3f}, "
                   f"inner tubs {pc['cti']*1e15:.2f} fF, vji {pc['vji']:.3f} V, mti {pc['mti']:.3f}")
        rep.append(f"  pad C (C_PR + C_PS) model vs transistor level: max error {err_24:.2f} % near 2.4 GHz "
                   f"({f[near][0]/1e9:.2f} GHz), {err_all:.2f} % over 0.1..10 GHz, all biases")
        for b in sorted(set(zip(cv["vpr"], cv["vrs"]))):
            s = near & (cv["vpr"] == b[0]) & (cv["vrs"] == b[1])
            rep.append(f"    V(PAD,RET) {b[0]:5.1f} V, V(RET,SUB) {b[1]:3.1f} V: "
                       f"data {cpad_d[s][0]*1e15:7.2f} fF  model {cpad_m[s][0]*1e15:7.2f} fF")
        ax = axc[0][ci]
        for b in sorted(set(cv["vrs"])):
            s = near & (cv["vrs"] == b)
            o = np.argsort(cv["vpr"][s])
            ax.plot(cv["vpr"][s][o], cpad_d[s][o] * 1e15, "o", label=f"transistor, V(RET,SUB)={b:g} V")
            vv = np.linspace(cv["vpr"][s].min(), cv["vpr"][s].max(), 60)
            mm = cmatrix(vv, np.full_like(vv, b), pc, ns, rb, (fits["f"], fits["b"], nvt), np.full_like(vv, 2.5e9))
            ax.plot(vv, (mm[0] + mm[1]) * 1e15, "-", label=f"model, V(RET,SUB)={b:g} V")
        ax.set_xlabel("V(PAD) - V(RET) [V]")
        ax.set_ylabel("C_PR + C_PS at 2.5 GHz [fF]")
        ax.set_title(f"{name} C(V), corner {corner}, {temp:g} C", fontsize=9)
        ax.grid(True, alpha=0.4)
        ax.legend(fontsize=6)
        # ---- failure: thermal P_f per element, It2 per width, E_f power law
        rows_kit = []
        wnw, lnw = float(meta["wnw"]), float(meta["lnw"])
        pts = []
        for tw in widths:
            t = tw * 1e-9
            pf_d = min(pfail(fingers, fw, fl, pitch, t, temp)[0][0], pfail(fb, fwb, fl, pitch, t, temp)[0][0])
            pf_t = pfail_tub(wnw, lnw, t, temp)[0][0]
            path = os.path.join(cd, f"tlp_{tw:g}ns_pos.csv")
            tl = read_csv(path)
            r = failure_point(tl["v_V"], tl["i_A"], fits["f"], tub, ns, nvt, rforce, pf_d, pf_t)
            if r is None:
                sys.exit(f"fit.py: {path}: the TLP sweep does not reach the failure power of a diode "
                         f"({pf_d:.3g} W) or the tub ({pf_t:.3g} W): extend the charge voltages")
            it2, vt2, elem = r
            ef = (vt2 - it2 * rforce) * it2 * t
            pts.append((t, ef, it2, vt2, pf_d, pf_t, elem))
        tws = np.array([p[0] for p in pts])
        efs = np.array([p[1] for p in pts])
        efa, ef0, mef, pss = ef_fit(tws, efs)
        ferr = np.abs(ef_law(tws, efa, ef0, mef, pss) / efs - 1) * 100
        # one power law over the widths, for the comparison with Figure 3.8 of the book 'High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies'
        if len(pts) > 1:
            slope = float(np.polyfit(np.log(tws), np.log(efs), 1)[0]) - 1
        else:
            slope = float("nan")
        rep.append(f"  failure (thermal model: T_crit {T_CRIT:g} K, ambient {temp:g} C, heated depth "
                   f"{D_HEAT*1e4:g} um, Si k {K_SI} W/cmK, rho*c {RHO_C} J/cm3K): E_f = {efa*1e6:.3f} uJ + "
                   f"{ef0*1e6:.3f} uJ * (t_w/100 ns)^{mef:.1f} + {pss:.2f} W * t_w; error max {ferr.max():.1f} % "
                   f"over the widths; P_f slope of one power law over them {slope:.2f} "
                   f"(High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies, "
                   f"section 3.1, Figure 3.8, pn-diodes: about -0.8)")
        for kv in (2, 4):
            kk = meta.get(f"kit{kv}kv_{corner}")
            if kk:
                pk, dtm, lim = map(float, kk.split())
                rep.append(f"  cross-check: kit diodevdd_{kv}kv (rated {kv} kV HBM) at {kv} kV: peak {pk:.1f} W, "
                           f"thermal model peak rise {dtm:.0f} K = {100*dtm/lim:.0f} % of the {lim:.0f} K to failure")
                rows_kit.append((f"kit{kv}kv_rise_pct", 100 * dtm / lim))
        rep.append(f"    {'t_w':>8} {'P_f diode':>10} {'P_f tub':>10} {'It2':>8} {'Vt2':>8} {'E_f stack':>10}  first to fail")
        for t, ef, it2, vt2, pf_d, pf_t, elem in pts:
            rep.append(f"    {t*1e9:6.0f}ns {pf_d:8.2f} W {pf_t:8.2f} W {it2:6.3f} A {vt2:6.2f} V {ef*1e6:8.3f} uJ  {elem}")
        tt = np.logspace(-8.3, -5.7, 40)
        axe.loglog(tws * 1e9, efs * 1e6, "o", label=f"from TLP widths, {corner} {temp:g} C")
        axe.loglog(tt * 1e9, ef_law(tt, efa, ef0, mef, pss) * 1e6, "--",
                   label=f"fit {efa*1e6:.2f} uJ + {ef0*1e6:.2f} uJ (t/100ns)^{mef:.1f} + {pss:.1f} W t, {corner}")

        def row(k, v, unit, note=""):
            rows.append((corner, k, v, unit, note))

        row("ns", ns, "", "diodes in series per string")
        row("rforce", rforce, "ohm", "force metal PAD-SENSE (netlist estimate)")
        for tag in ("f", "b"):
            pp = fits[tag]
            row(f"is_{tag}", pp["is"], "A", "string saturation current")
            row(f"n_{tag}", pp["n"], "", "emission coefficient per junction")
            row(f"ikf_{tag}", pp["ikf"], "A", "high-injection knee")
            row(f"isr_{tag}", pp["isr"], "A", "recombination saturation current")
            row(f"rs_{tag}", pp["rs"], "ohm", "string series resistance")
        row("cj_f", pc["cj_f"], "F", "forward string depletion C at 0 V")
        row("cj_b", pc["cj_f"] * rb, "F", "backward string (geometry ratio)")
        for k in ("vj", "mj", "vjr", "mr", "ctub", "vjs", "ms", "cti", "vji", "mti"):
            row(k, pc[k], {"vj": "V", "vjr": "V", "vjs": "V", "vji": "V", "ctub": "F", "cti": "F"}.get(k, ""),
                "C(V)")
        row("fc", FC, "", "forward-bias depletion coefficient")
        for k in ("iss", "nsub", "rsub", "bvs", "nbvs", "rbd"):
            row(k, tub[k], {"iss": "A", "rsub": "ohm", "bvs": "V", "rbd": "ohm"}.get(k, ""), "end-tub diode")
        row("ion", ION, "A", "turn-on current (t0)")
        row("efa", efa, "J", "E_f adiabatic term")
        row("ef0", ef0, "J", "E_f Wunsch-Bell term at 100 ns")
        row("mef", mef, "", "E_f Wunsch-Bell exponent")
        row("pss", pss, "W", "E_f steady-state failure power")
        row("rfail", 1.0, "ohm", "failed-stack impedance")
        # fit figures (not model parameters)
        row("fit_cpad_err_2g4_pct", err_24, "%", "pad C error near 2.4 GHz, all biases")
        row("fit_cpad_err_pct", err_all, "%", "pad C error 0.1..10 GHz")
        row("fit_tlp_err_f_pct", fits["f"]["err_tlp"], "%", "forward TLP V error")
        row("fit_tlp_err_b_pct", fits["b"]["err_tlp"], "%", "backward TLP V error")
        row("fit_ef_err_pct", float(ferr.max()), "%", "E_f fit error over the widths")
        for k, v in rows_kit:
            row(k, v, "%", "thermal model: kit ESD diode at its rated HBM level, peak rise / rise to failure")
        for t, ef, it2, vt2, pf_d, pf_t, elem in pts:
            k = f"{t*1e9:.0f}ns"
            row(f"it2_{k}", it2, "A", f"TLP failure current (thermal limit on the transistor-level I-V; first: {elem})")
            row(f"vt2_{k}", vt2, "V", "TLP voltage at It2")
            row(f"pfd_{k}", pf_d, "W", "failure power per stack diode (thermal model)")
            row(f"pft_{k}", pf_t, "W", "failure power of a tub in breakdown (thermal model)")
            row(f"ef_{k}", ef, "J", "stack failure energy at this width")
        summary[corner] = (err_24, fits["f"]["err_tlp"], ef0, mef)
        rep.append("")

    axi[0].set_xlabel("V(PAD) - V(RET) [V]"); axi[0].set_ylabel("I [A]")
    axi[0].set_title(f"{name} TLP 100 ns, PAD positive, SUB floating", fontsize=9)
    axi[1].set_xlabel("V(RET) - V(PAD) [V]"); axi[1].set_ylabel("I [A]")
    axi[1].set_title(f"{name} TLP 100 ns, PAD negative, SUB floating", fontsize=9)
    for a in axi:
        a.grid(True, alpha=0.4); a.legend(fontsize=6)
    axe.set_xlabel("pulse width t_w [ns]"); axe.set_ylabel("stack failure energy E_f [uJ]")
    axe.set_title(f"{name} Wunsch-Bell failure energy (T_crit {T_CRIT:g} K)", fontsize=9)
    axe.grid(True, which="both", alpha=0.3); axe.legend(fontsize=6)
    for fig, tag in ((figc, "cv"), (figi, "iv"), (fige, "ef")):
        fig.tight_layout()
        fig.savefig(os.path.join(d, f"fit_{tag}.png"), dpi=80)
        plt.close(fig)

    hdr = [f"# behavioural model parameters of stack {name} (model/stackpad_bm.va), one set per corner",
           f"# generated by 'tclsh stackpad model' (model/model.tcl, model/fit.py) from transistor-level runs;",
           f"# fit_* rows and it2/vt2/pf/ef rows are fit figures, not model parameters. Do not edit.",
           "corner\tparam\tvalue\tunit\tnote"]
    lines = hdr + [f"{c}\t{k}\t{v:.6g}\t{u}\t{n}" for c, k, v, u, n in rows]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    os.replace(tmp, out)
    with open(os.path.join(d, "fit_report.txt"), "w") as fh:
        fh.write("\n".join(rep) + "\n")
    print("\n".join(rep))
    for c, (e24, etlp, ef0, mef) in summary.items():
        print(f"RESULT cerr_{c} {e24:.4g}")
        print(f"RESULT tlperr_{c} {etlp:.4g}")
        print(f"RESULT ef0_{c} {ef0:.4g}")
        print(f"RESULT mef_{c} {mef:.4g}")


def main(argv):
    if len(argv) == 9 and argv[0] == "pfail":
        nf, fw, fl, pitch, wnw, lnw, tw, temp = int(argv[1]), *map(float, argv[2:])
        pf, z = pfail(nf, fw, fl, pitch, tw, temp)
        pt, zt = pfail_tub(wnw, lnw, tw, temp)
        print(f"RESULT pfail_diode_W {pf[0]:.6g}")
        print(f"RESULT zth_diode_KpW {z[0]:.6g}")
        print(f"RESULT pfail_tub_W {pt[0]:.6g}")
        print(f"RESULT zth_tub_KpW {zt[0]:.6g}")
        return
    if len(argv) == 7 and argv[0] == "kitcheck":
        d = np.genfromtxt(argv[1], delimiter=",", names=True)
        nf, fw, fl, pitch, temp = int(argv[2]), float(argv[3]), float(argv[4]), float(argv[5]), float(argv[6])
        tg = np.linspace(0, d["t_s"].max(), 4001)
        pg = np.interp(tg, d["t_s"], d["p_W"])
        z = zth_diode(tg, nf, fw, fl, pitch)
        z[0] = 0.0
        dz = np.diff(z)
        # superposition of power steps: dT(t_k) = sum_j p(t_j) [Z(t_k - t_j + dt) - Z(t_k - t_j)]
        dT = np.array([np.dot(pg[k::-1][: k + 1], dz[: k + 1]) for k in range(len(dz))])
        print(f"RESULT peak_W {pg.max():.4g}")
        print(f"RESULT maxdT_K {dT.max():.4g}")
        print(f"RESULT limit_K {T_CRIT - (temp + 273.15):.4g}")
        return
    if len(argv) == 3 and argv[0] == "fit":
        do_fit(argv[1], argv[2])
        return
    sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
