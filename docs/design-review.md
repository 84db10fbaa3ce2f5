# stackpad design review (milestone 1)

Where the project's physics is decided. Every number is a hand figure first, then a first
ngspice figure. The ngspice figures come from `tclsh stackpad review` (hand-written decks in
`docs/review/review.tcl`, results in `build/review/numbers.tsv`) and from the S-parameter bench
(`tclsh stackpad bench stack_sp tests/cases/stacks/s4x4.stack -corners tt`). Unless stated:
4x4 stack (8 fingers, 23.12 um x 1.26 um), kit `dio_tt`/`mos_tt`, 27 C, ESD model section.

Block reviews that hang off this one: the rail clamp (`docs/clamp-review.md`), the mux and
scan register (`docs/mux-review.md`).

## a. Stack diode: device, model and geometry

**Device.** On bulk SG13G2 the only junction that can be put in series is p+ in n-well: the
n+/p-sub diode's anode is the common substrate. A stack diode is therefore p+ fingers in an
n-well tub of its own, with n+ well-contact stripes between the fingers; every tub also forms an
n-well/p-substrate junction from its cathode node to SUB. Between them sits the vertical
p+/n-well/p-sub PNP (section "left open" below).

**Two simulation views of the same silicon** (`models/stackpad.lib`, one subcircuit
`spd_pnw A C SUB`, two sections):

| use | p+/n-well junction | n-well/p-sub junction | why |
|---|---|---|---|
| conduction, C, RF, HBM/TLP, harmonics (`esd`) | `diodevdd_mod` (sg13g2_esd.lib), area = fingers x w x l | `dsub_2kv_mod` (sg13g2_esd.lib), area = tub area | the kit's ESD diode models are fitted for conduction up to ESD currents; dpantenna's kilo-ohm series resistance (dparea rs = 173 kohm.um^2) would give absurd HBM/TLP voltages and a distorted GHz capacitance |
| leakage over temperature (`leak`) | `dpantenna` w = finger_w, l = finger_l, m = fingers | `ddnwpsub` (diodes.lib) w/l = tub | fitted for reverse bias, -15..1 V, -40..125 C (diodes.lib header); the ESD models' reverse currents are a by-product of their fit |

The two agree where both are valid: zero-bias area capacitance 0.872 fF/um^2 (diodevdd_mod cj0)
against 0.825 fF/um^2 (dparea cj), 5 % apart. Leakage differs: at 125 C the pad of the 4x4
draws 30 nA with the ESD models and 2.5 nA with the reverse-fitted ones (review decks
`topo_esd_vdd`, `topo_leak_vdd`); the leakage rows use the reverse-fitted view.
The tub's capacitance is another matter: the two tub models disagree by 2.5x there, and
section g (issue 30) judges it with `ddnwpsub`.

**LVS and simulation describe the same silicon.** Magic extracts a marked p+/n-well diode as
`dpantenna w l` (ihp-sg13g2-extract.tech: `device pdiode dpantenna *pdiode nwell`). The
generator writes each stack diode with the same finger w, l and count; `spd_pnw` is the
simulation wrapper of exactly those fingers, plus the tub junction whose size comes from
`lib/geometry.tcl` - the single place where the drawn geometry is derived (the layout generator
uses it too). Magic writes the tub junction only as a floating capacitance; the extracted view
maps each extracted dpantenna group back onto `spd_pnw` (issue 5).

**Geometry.** `diodevdd_mod` is a level-1 model scaled by area only (no cjsw/jsw): its series
resistance is rs/area = 289.6 ohm.um^2 / A. That scaling is honest only near the fitted shape:
the kit's ESD diode is one p+ stripe 1.26 um x 27.78 um (35 um^2, P/A = 1.66 /um; read from
`libs.tech/magic/diodevdd_2kv.tcl`). So the stack diode keeps the **1.26 um stripe** and scales
by finger count and finger length: a finger of 23.12 um x 1.26 um has P/A = 1.67 /um, the
fitted ratio. The thesis's SOI stripe (0.46 um, P/A = 4.4 /um) would sit outside the fit.
Per 4x4 diode: p+ area 8 x 23.12 x 1.26 = 233.1 um^2 (C = 203 fF at 0 V, rs = 1.24 ohm);
tub 19.36 um x 25.36 um = 491 um^2.

## b. Topology

Thesis (SOI): two anti-parallel strings of N diodes from pad to ground. On bulk:

1. **3.3 V DC on the pad with the strings returned to VSS.** The forward string carries
   3.3 V / 4 = 0.83 V per diode: hand, I = Is exp(V/nVt) = 1.1e-16 A x exp(0.83/0.0269) =
   2.7 mA; ngspice 2.1 mA at 27 C, 30 mA at 125 C (`topo_esd_vss`). The leakage spec (1 nA)
   would need about 10 series diodes at 27 C and more hot. A pad-to-VSS stack cannot sit on a DC-biased pad.
2. **A negative swing once an n-well sits on the pad.** The backward string's last cathode is an
   n-well on the pad; its junction to the grounded substrate is a single diode from VSS to the
   pad. At -1 V the pad sinks 3.8 A (`negswing_vss`): negative swings clamp at one diode, the
   stack is asymmetric, and HD2 is large: -10.5 dBc at 20 dBm with RET = VSS (`harm_vss_20`).
   Symmetry on bulk needs every n-well above the substrate.
3. **HBM current.** Positive zap to VSS: pad -> forward string -> RET; if RET is VDD, on through
   the rail clamp to VSS. Negative zap (pad below VSS): p-sub -> pad n-well directly
   (one junction; ngspice -0.85 V at 2 kV with RET grounded, `hbm_neg`) and the backward string.

**Choice.**
- **RF (GSG) stack pads**: the anti-parallel strings return to **RET = VDD (3.3 V)**,
  AC-grounded by the rail decap and the clamp; the pad sits at VDD through the stack (DC-blocked
  probe or bias-tee at 3.3 V). With 0 V across the stack the pad leaks only the tubs' reverse
  current (14 fA at 27 C, 2.5 nA at 125 C, `topo_leak_vdd`), and every n-well stays above the
  substrate while the pad stays above about -0.4 V: at the top drive level the pad's minimum is
  -0.43 V (`harm_vdd_23`) and HD2 is -58 dBc against -10.8 dBc with RET = VSS. A positive zap
  to VSS then passes through the clamp, which adds its voltage (issue 4 reports that path).
- **Protected DC pads** (the shared Kelvin sense pad, scan pins, supplies): dual diode - one
  p+/n-well diode pad -> VDD, one n+/p-sub diode VSS -> pad - plus the RC-triggered rail clamp.
  Leakage is two reverse junctions; the HBM path is one diode plus the clamp.
- The tile uses the stack topology on RF1..RF3 (`tile/tile.plan`) and the dual-diode cell on
  every DC pad.

## c. Hand figures beside the first ngspice figures

| row | hand | first ngspice | limit |
|---|---|---|---|
| leak_27 | tub reverse current, area + edge diffusion terms: ~5 fA | 14 fA (`topo_leak_vdd`) | 1 nA |
| leak_125 | x7e4 (xti 2.1, Eg 1.11 eV): ~0.3 nA; the kit's generation/edge terms add more | 2.5 nA | 50 nA |
| standby | clamp FET ~2000 um x 0.084 pA/um + 8 mux gates x 54 pA + register ~0.1 nA: < 1 nA | per-um off currents 0.084 pA/um (n), 0.23 pA/um (p) (`mos_leak`) | 100 nA |
| cpad_2g4 | ladder: series 203 fF, tub 17 fF at 3.3 V on each internal node and on the pad: 145.1 fF | 146.0 fF (sp bench, ngspice's default gmin 1e-12 S); 145.16 fF at the bench's operating point (issue 14, section f) | 200 fF |
| rl_5g | shunt C in 50/50 ohm: abs(Gamma) = wCZ0/sqrt(4+(wCZ0)^2) = 0.113: 18.9 dB | 18.87 dB | 15 dB |
| hd2_hd3 | HD2 from the pad tub's C(V) (dC/dV = -2.3 fF/V at 3.3 V): -64 dBc; HD3 from conduction above 4 x 0.85 V | HD2 -58.1 dBc, HD3 -23.7 dBc: 34.4 dB at 23 dBm (`harm_vdd_23`) | 30 dB |
| hbm_peak | 1.2 A: 4 x (1.04 x 25.9 mV x ln(1.2 A / 1.1e-16 A) + 1.2 A x 1.24 ohm) = 9.9 V | 10.12 V (`hbm_pos`, stack alone) | 11.2 V |
| mux_ron | L/(mu Cox W Vov): 2.6 kohm.um / 100 um for the nmos at mid-rail, pmos in parallel: ~45 ohm | 45.8 ohm, n 100/0.45 + p 200/0.45 (`tg_ron`) | 50 ohm |
| mux_off (27 C) | 100 um x 0.084 pA/um + 200 um x 0.23 pA/um = 54 pA | same per-um sims | 100 pA |
| mux_off_125 | 100 x 27 pA + 200 x 40 pA = 10.7 nA | same per-um sims | 20 nA |
| clamp_ftrig | displacement C.dV/dt: 5 pF x 3.3 V/10 us = 1.7 uA; channel off (RC node lags 3 mV on 1 ms, 0.33 V on 10 us) | issue 4 | 10 uA |
| clamp_leak | 2000 um x 0.084 pA/um = 0.17 nA | issue 4 | 30 nA |

**cpad_2g4 by a second route: the ladder from the kit's cards (issue 43 item 5).** The hand figure
of the table (145.1 fF) is milestone 1's, with the area-only tub `dsub_2kv_mod`; since issue 30 the
row is judged with `ddnwpsub` (section g). `tests/cpad_ladder.test` computes the ladder again, for
the 4x4 on the schematic view, from the kit's model files parsed at run time (no figure typed in):
per string four p+/n-well junctions `diodevdd_mod` (area = fingers x w x l) at 0 V, each inner
node carrying its tub to SUB at the bench deck's V(RET) - V(SUB) = 3.3 V reverse, the pad-end tub
(the backward string's last diode) on the pad; the tub is every element of the kit's `ddnwpsub`
at xd = 0 (area and sidewall of `doutcaparea`, sidewall of `doutcapcorner` on pj = 14.4;
`douter` and `douteredge0` carry no capacitance), each from its card's expressions; ngspice's
level-1 temperature law with tlevc = 0 (the ngspice manual, section 7.3, eqs. 7.6-7.14, in the
form of ngspice's `diotemp.c`; the formulas are in the test's header). The current into a string is
its inner tubs' capacitance weighted by their AC voltage (the capacitive divider) plus the last
junction's into RET. Figures (fF) from `STACKPAD_BUILD=/tmp/wd/t TESTS='cpad_ladder.test'
STACKPAD_JOBS=2 tclsh tests/all.tcl` on e5b04c0 (7 passed), whose bench is `tclsh stackpad bench
stack_sp tests/cases/stacks/s4x4.stack -corners "tt ss ff"`:

| corner | Cd, junction at 0 V | Cs, tub at 3.3 V: area + sidewall + corner | AC voltage of the inner nodes from the pad | per string: inner tubs + last junction into RET | pad-end tub | ladder | bench | ladder - bench | ladder at the bench's operating point |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 203.126 | 41.853 = 13.682 + 25.118 + 3.053 | 0.611, 0.349, 0.158 | 46.808 + 32.120 = 78.929 | 41.853 | 199.709 | 199.71 | -0.0003 % | 199.711 (+0.0004 %) |
| ss 125 C | 226.562 | 34.997 = 6.919 + 25.139 + 2.939 | 0.640, 0.379, 0.176 | 41.790 + 39.807 = 81.597 | 34.997 | 198.190 | 199.378 | -0.596 % | 199.379 (+0.0005 %) |
| ff -40 C | 187.912 | 39.533 = 12.125 + 24.478 + 2.931 | 0.609, 0.347, 0.157 | 43.980 + 29.459 = 73.440 | 39.533 | 186.412 | 186.412 | +0.0002 % | 186.412 (+0.0002 %) |

The tubs are section g's ngspice figures (41.85 / 35.00 / 39.53 fF) and Cd at -40 C section f's
(187.9 fF). At tt and ff the string nodes sit within 0.5 mV of the ends and the ladder is the
bench's to 3 ppm. At ss the tubs' 5.0 nA of leakage (the deck's SUB current) drawn through the
p+/n-well junctions puts the inner nodes 0.11 / 0.20 / 0.26 V below the ends (op.csv), the
junctions off 0 V: the ladder at 0 V is 0.6 % low, and the same ladder with every junction and
tub at the bench's operating point is within 0.0005 % (test ladder-op). The temperature law is
`diotemp.c`'s: with the manual's eq. 7.7 as printed in the copy read (TNOM + 1108 in the bandgap's
denominator) the operating-point ladder is 0.55 % low at 125 C and 0.07 % at -40 C (a check run of
the test's computation); the cards' tlev (2 on `ddnwpsub`) and eg do not enter the capacitance.
Planted (same run): a factor of two on the pad-end tub (B1_4) puts the ladder +21.0 / +17.0 /
+21.2 % above the bench at tt / ss / ff, on the inner tub next to the pad (F1_1, B1_3) +7.0 / +5.9
/ +7.0 %, on the middle one (F1_2, B1_2) +2.2 / +1.6 / +2.2 %: each fails at every corner; on the
tub next to RET (F1_3, B1_1; AC voltage 0.16) +0.47 / -0.10 / +0.46 %, which a 1 % comparison does
not see. The pad-end tub doubled on the bench side (`tests/faults/tub_factor.tcl` on a copy)
puts the bench at 241.562 / 234.375 / 225.945 fF, the intact ladder 17.3 / 15.4 / 17.5 % below it. (The
comparison reads the kit model's figure as the row reports it today; should the row come to report
another figure at 125 C, the test reads the kit model's under its new name.)

Added rows and why: **mux_off_125** - the brief's 100 pA names no temperature; it is kept at
27 C. At 125 C no transmission gate can meet both: for a gate with the pmos twice the nmos,
Ron x Ioff = 45.8 ohm x 10.7 nA = 0.49 uV at 125 C and does not depend on W, so Ron <= 50 ohm
forces an off current of at least 9.8 nA (more at the slow corner, where Ron needs more W). The limit of
20 nA follows from what the leakage does there: the sense path reads a voltage (error
20 nA x 50 ohm = 1 uV), and the off current adds to the RF pad's leakage, where 2.5 nA + 20 nA
stays inside leak_125 (50 nA). **clamp_ftrig** - 10 uA: a falsely triggered clamp draws
milliamps, the displacement current of a 10 us ramp about 1.7 uA; 10 uA separates the two by
more than two decades. **clamp_leak** - 30 nA: the clamp's share of the 100 nA standby budget.

## d. Gate-oxide limit for hbm_peak

The kit gives the HV oxide's thickness and its 3.3 V operating maximum but no breakdown
figure. The PSP model's toxo for sg13_hv_nmos is 7.43 nm (sg13g2_moshv_parm.lib).
- DC (ramped) breakdown of thermal SiO2: about 12.5 MV/cm -> 9.3 V at 7.4 nm.
- Under ~100 ns pulses the breakdown voltage of thin oxides is about 1.5 x the DC figure
  (published TLP studies of gate oxides, e.g. Ille et al., Microelectronics Reliability 49,
  2009, cited in the reference list of "High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies"): V_BD,100ns ~ 14 V. This is an estimate from the literature,
  not a kit figure; the next tile should carry an HV gate-oxide capacitor for TLP to measure it.
- Margin rule: the peak pad voltage stays 20 % below V_BD,100ns: **limit 11.2 V**. The rule
  also covers the 5-15 % spread between HBM testers and the overshoot that a 1 ns simulation
  step may miss.
- The limit applies to the stack alone (pad to RET, issue 3) and to a protected DC pad through
  the real clamp path (issue 4).
- **The HBM source (issue 14).** JS-001 bounds a tester by its current waveform into two
  loads, not by a circuit. Into a short at 2 kV: a peak of 1.20-1.47 A, a 10-90 % rise of
  2-10 ns and a decay of 130-170 ns (figures from issue 14's brief and from memory of the
  standard; "High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies"
  quotes the 0.67 A/kV in section 3.2 and the cable inductance and board capacitance of an HBM
  source in section 3.3). The benches used 2.5 uH (stack), 7.5 uH (DC pad, review
  deck); the row now names one network, `::sp::hbm` (lib/hbm.tcl): 100 pF, 1500 ohm,
  **1.6 uH** series and **1 pF** stray from the pin to the return, which measures 1.296 A, a
  2.14 ns rise and a 149.9 ns decay into a short (1.4 uH gives 1.89 ns and fails that
  window). A faster source charges the pad's few hundred fF faster and gives a higher pad
  voltage; the stray is the smallest a socketed pin sees, a larger one only slows the pin's
  edge.
- **The same network into 500 ohm (issue 43).** The project holds no copy of JS-001. The
  500 ohm window used, 0.375-0.55 A/kV (375-550 mA at 1 kV, 1.5-2.2 A at 4 kV; at 2 kV
  0.75-1.1 A by linear interpolation, issue 43), a 5-25 ns rise and Ipr/Ips >= 63 %, is a
  tester maker's published JS-001 limits (the 3ctest EDS-10IC HBM/MM simulator's product page
  as a reseller carries it; lib/hbm.tcl names the page), not the standard's table; the
  same page's short-circuit limits (1.33 A +/-10 % at 2 kV, i.e. 1.197-1.463 A, rise 2-10 ns,
  pulse width 150 +/- 20 ns) agree with the window above to within 0.01 A. Into 500 ohm at 2 kV the row's network peaks
  at 0.987 A (inside) and rises in 1.85 ns, **outside the 5-25 ns window by design**: it is
  faster than any legal tester of its topology, **a bound on the pad voltage, not a
  tester**. It stays the row's condition (a condition is never eased). The fastest legal
  network of this topology (`legal`, C, R and stray as the row's) is **5.3 uH**: bisection
  on L, both windows judged at every step, 12 steps from 1.6 to 8.6 uH, last bracket
  5.269-5.271 uH, rounded up to 0.1 uH; the 500 ohm rise is the only figure that binds. At
  5.3 uH and 2 kV: into a short 1.244 A, rise 6.38 ns, decay 150.0 ns; into 500 ohm 0.957 A,
  rise 5.02 ns (5.2 uH: 4.94 ns, outside). Issue 43's figures (from decks outside the
  project: 0.99 A and 1.39 ns for 1.6 uH; about 5.5 uH, 5.0 ns into 500 ohm, 6.6 ns and
  1.24 A into a short) are reproduced exactly by the current at the network's output, before
  the 1 pF stray (0.990 A, 1.39 ns; 5.5 uH: 5.01 ns, 6.59 ns, 1.242 A); the current in the
  500 ohm load, which a probe on the load reads and which lib/hbm.tcl judges, rises slower
  because the stray takes the first charge of the edge (1.85 ns; 5.5 uH: 5.19 ns), hence
  5.3 uH rather than 5.5 uH. Figures: `STACKPAD_BUILD=/tmp/wc/t TESTS=hbm_source.test
  STACKPAD_JOBS=2 tclsh tests/all.tcl` (tests/hbm_source.test prints them).
  Each stack HBM report gives beside the row the peak with the ideal network (no L: a current
  step, no tester), with the slowest legal source (8.6 uH, rise 9.71 ns into a short, 7.75 ns
  into 500 ohm) and with the fastest legal network, the zap voltage at which the peak
  reaches 11.2 V (bisection, 6 steps) and the energy per junction. The 4x4 on the schematic
  view at 2 kV (`tclsh stackpad bench stack_hbm tests/cases/stacks/s4x4.stack -corners
  "tt ss ff" -form short`, report.txt):

  | corner | row's network, 1.6 uH (V) | fastest legal, 5.3 uH (V) | slowest legal, 8.6 uH (V) | ideal (V) |
  |---|---|---|---|---|
  | tt (27 C) | 10.505 | 10.242 | 10.070 | 10.694 |
  | ss (125 C) | 10.225 | 9.960 | 9.787 | 10.415 |
  | ff (-40 C) | 10.671 | 10.410 | 10.239 | 10.860 |

  The bound costs the row about 0.26 V against the fastest legal tester.
  tests/hbm_source.test measures every network into both loads, expects the row's network
  outside the 500 ohm rise window and nothing else, the legal network inside both, and
  fails planted networks 1 ns outside the short's rise window, decays outside 130-170 ns,
  and networks just outside each 500 ohm limit (rise, peak high and low, Ipr/Ips); networks
  just inside pass.
- **Where the current goes when an RF pad is zapped to VSS with RET on VDD (issue 14).** What
  this section said before, that the clamp's voltage adds to the stack's, is wrong: the
  pad-end tub of the backward string (its n-well on the pad) avalanches into the p-substrate
  (= VSS) at about 10 V (the kit's `dsub_2kv_mod`, bv = 10 V) and carries the zap current in
  parallel with the string and the clamp. clamp_hbm reports the peak current of every tub
  junction (hbm_report.tsv, itub_sp_*; tt, 27 C, 2 kV, this network): 4x4: pad 10.81 V, the
  pad-end tub xb1_4 carries 0.52 A and the string plus clamp 0.77 A; 12x12 and 16x16: pad
  10.84 V, the pad-end tub carries 1.29 A, the whole zap (clamp 7 mA and 1 mA). The tub is
  490.97 um^2 with an 89.44 um edge: 1.29 A is 14.4 mA per um of edge, 2.6 mA/um^2
  (4x4: 5.8 mA/um, 1.1 mA/um^2), at about 10-11 V, so about 0.15 W per um of edge. The
  stack alone (stack_hbm, SUB floating, the row's case; report.txt, tt) shows the same: in
  the 12x12 and 16x16 the pad-end tub avalanches into the floating substrate and the zap
  returns through the RET-end tub forward: 1.24 A (13.9 mA/um, 1.85 uJ) and 1.29 A
  (14.4 mA/um, 2.10 uJ) in the avalanching tub; in the 4x4 the strings carry the zap
  (0.36 uJ per forward diode) and no tub carries more than 8 mA.
  **Is that a robust path?** The kit gives no figure for it: sg13g2_esd.lib models the
  n-well/p-sub junction of its 2 kV and 4 kV pad diodes (`dsub_2kv_mod`, `dsub_4kv_mod`,
  225 and 381 um^2) only by bv = 10 V and rs, and neither the model file nor the kit's
  documents state a failure current or which pin pair the 2 kV rating covers. From memory
  of published TLP data (not a kit figure), a junction in reverse avalanche fails at a few
  mA per um of edge under 100 ns pulses, several times less than the same junction
  forward, because it dissipates V_BR x I in its depletion layer, and a well's avalanche
  tends to filament at its corners. 14 mA/um is above that; a stack that leans on the
  tub's avalanche is therefore **not** counted as protected: the 12x12 and 16x16 with RET on
  VDD are unprotected in practice whatever their pad voltage, the 4x4 marginal. The product
  stack must keep the zap in forward-biased diodes (a short stack that conducts below 10 V,
  or a tub that cannot break down into the substrate), and the next tile should carry a tub
  for TLP to measure its avalanche failure current.
  The stack's TLP bench (stack_tlp, RET = 0 V, SUB floating, positive polarity) reports the
  current of every tub junction per pulse (`tlp_<w>ns_tubs.csv`, report.txt; mean over the
  70..90 % window): the pad-end tub of the backward string avalanches into the floating
  substrate and the RET-end tub of the forward string returns the same current forward
  (KCL through the 1 Gohm SUB resistor, tests/stack_benches.test). 100 ns, schematic view:

  | stack, corner (temp) | I_DUT 1.0 A: tub share, mA/um | I_DUT 2.0 A | I_DUT 2.5 A |
  |---|---|---|---|
  | 4x4 tt (27 C) | 0 % (every tub under 0.1 uA) | 24.4 %, 5.4 mA/um | 39.2 %, 10.9 mA/um |
  | 4x4 ss (125 C) | 0 % | 24.6 %, 5.5 mA/um | 39.2 %, 10.9 mA/um |
  | 4x4 ff (-40 C) | 0 % | 24.1 %, 5.3 mA/um | 39.0 %, 10.8 mA/um |
  | 12x12 tt (27 C) | 95.3 %, 10.5 mA/um | 97.5 %, 21.6 mA/um | 98.0 %, 27.2 mA/um |
  | 16x16 tt (27 C) | 100 %, 11.0 mA/um | 100 %, 22.2 mA/um | 100 %, 27.8 mA/um |

  The 4x4's strings carry a TLP pulse alone up to about 1.5 A (pad 11.4 V), then the pad
  tub takes a growing share; the 12x12's and 16x16's strings never conduct below the tub's
  breakdown, so a TLP pulse on them is a test of the tub's avalanche, at densities above
  the few mA/um quoted above from 0.5 A on.

## e. Top drive level and the harmonic bench

- Frequency 900 MHz (the thesis's), single tone from a 50 ohm source, 50 ohm load, stack in
  shunt at the pad as in the S-parameter bench; pad DC = RET = VDD = 3.3 V.
- Sweep: available power 10 to 30 dBm in 1 dB steps (thesis 10 to 40 dBm; above 30 dBm the
  4x4 conducts amperes and the bulk pad goes below the substrate).
- **Top drive level: 23 dBm**, the 1 dB compression point of the 4x4 at tt 27 C: the pad's
  fundamental is 0.86 dB below its linear value at 23 dBm and 1.38 dB at 24 dBm. It is the
  highest level at which the pad still passes the signal; above it the stack is clamping.
  At 20 dBm HD3 (-54.1 dBc) is still below HD2 (-59.2 dBc, the tub's C(V)): the stack has
  not started to conduct, which is why the row is defined at the compression point.
- Harmonics 1..5 from an FFT over an integer number of settled periods (the bench states
  window and noise floor; issue 3).
- Start (issue 37): the drive is held at the operating point for one period, while ngspice's
  first steps (43 fs, doubling) pass, then ramps in over ten periods (raised cosine); the 40
  settling periods at full drive follow. A sine switched on at full amplitude at such steps
  could collapse the step at a tub's internal node (the kit's tub junction has 0.01 ohm to
  SUB) at levels picked by the amplitude's last digits (16x16, 21 dBm at tt). hd2_hd3 at
  23 dBm moved by at most 0.005 dB for every stack and corner, at the other short-form
  levels by at most 0.02 dB (resolution 0.05 dB).
- Operating point (issue 14, item 1; header of `stack/bench/harm.tcl`): the devices', as the
  S-parameter bench's (section f), in the operating point and in the transient. Below.

**What was wrong (issue 14).** The harmonic bench solved its operating point and ran its
transient at ngspice's default gmin (1e-12 S) with the 3.3 V reference (pad = RET = 3.3 V,
SUB = node 0). gmin set the string nodes it started from: the 4x4's middle node 0.27 V below the
string ends at 27 C, the 16x16's lowest 1.74 V below at 27 C and 3.19 V below (0.11 V above SUB)
at -40 C, where the devices put them 0.11 V and 0.14 mV below (section f). On the extracted view
the operating point had no DC solution at tt and ff (every stack: ngspice fell back to a
transient op, which the runner refuses); only ss ran.

**The operating point now.**

- gmin 1e-22 S (`::sp::stackb::GMIN_HARM`) in the operating point and the transient: 3.3e-22 A
  per junction at 3.3 V, below 0.2 % of the smallest device current (the tub at -40 C), as
  section f. The deck's reference is the string's potential (pad DC = RET = node 0, SUB = -3.3 V;
  the same circuit, every source less 3.3 V; the report's pad voltages stay above SUB); every
  string node is started at the ends' potential.
- The operating point is solved on its own at the bench's tolerances (reltol 1e-5, abstol
  1e-15, vntol 1e-9), in model section `dc` (`models/stackpad.lib`: the extracted metal at least
  100 ohm) and without the p+/n-well junction's own series resistance (`altermod diodevdd_mod
  rs=0`). At 27 C such a junction near 0 V conducts 24 pS (3 pS per extracted finger), and the
  rounding of ngspice's Newton matrix at a node beside a series conductance G is about u x G / g
  relative (u = 1.1e-16): with the kit's rs (1.24 ohm per 8-finger diode, 0.8 S; 9.95 ohm per
  finger) or the metal at section rf's 10 ohm floor that is 3.7e-6, within a factor of 3 of
  reltol 1e-5. With only gmin and the reference changed, the schematic 16x16 at tt then took
  381..1060 Newton iterations (one of its six decks converged only by gmin stepping), the
  extracted 12x12 and 16x16 at tt none (transient op); the schematic 16x16 converged in 14
  iterations with rs ten times larger or left out, and in none with it a tenth. These resistances
  carry the tubs' leakage only (1.2 pA per string at 27 C, at most about 110 nA at 125 C):
  leaving out rs moves a node by at most 0.14 uV, the 100 ohm floor by at most 11 uV (125 C).
  Every operating point of the bench now takes 11..37 Newton iterations (schematic, the 90 decks
  of the long form: 13..14 / 34..37 / 11..12 at tt / ss / ff; the old bench's 20..421), and
  no gmin or source stepping.
- The transient is the full model (section `esd`: the metal as extracted, the junctions' rs;
  section rf's 10 ohm floor would act on the large-signal currents), at reltol 1e-6, abstol
  1e-15, vntol 1e-9 as before, and starts from the operating point (`.ic` on the string nodes).
- The operating point is stack_sp's: every string node of the 16x16 within 9 uV (tt) and 2 uV
  (ff) of `stack_sp`'s `op.csv` (within 0.5 mV at ss, where stack_sp's Newton test at reltol
  1e-3 resolves the nodes that sag by volts to millivolts); `tests/stack_trend.test`.

hd2_hd3 at 23 dBm (the row; short form, schematic view unless stated), before (main at
b4978a5: default gmin, 3.3 V reference) and now:

| stack | corner | before (dB) | now (dB) | change | now, gmin 1e-23 S | extracted, before | extracted, now |
|---|---|---|---|---|---|---|---|
| 4x4 | tt 27 C | 34.41 | 34.40 | -0.009 | 34.41 | no DC solution | 33.18 |
| 4x4 | ss 125 C | 40.51 | 40.50 | -0.001 | 40.51 | 38.53 | 38.54 |
| 4x4 | ff -40 C | 30.92 | 30.92 | -0.004 | 30.92 | no DC solution | 29.93 |
| 12x12 | tt 27 C | -1.153 | -1.164 | -0.010 | -1.163 | no DC solution | -1.173 |
| 12x12 | ss 125 C | -1.512 | -1.512 | 0.000 | -1.512 | -1.514 | -1.514 |
| 12x12 | ff -40 C | -0.914 | -0.931 | -0.017 | -0.931 | no DC solution | -0.950 |
| 16x16 | tt 27 C | -1.152 | -1.164 | -0.012 | -1.165 | no DC solution | -1.175 |
| 16x16 | ss 125 C | -1.513 | -1.513 | 0.000 | -1.513 | -1.517 | -1.517 |
| 16x16 | ff -40 C | -0.915 | -0.933 | -0.018 | -0.933 | no DC solution | -0.953 |

Every change of the row is below the bench's resolution (0.05 dB), although the strings' middle
nodes sit elsewhere through the FFT window (window mean above SUB, before / now: 4x4 at tt
3.58 / 3.30 V; 16x16 at tt 2.45 / 3.20 V, at ff 1.22 / 3.31 V): at 23 dBm the 4x4's strings conduct
and the longer stacks' pad tub clamps (section "Harmonics against series count" of
docs/stack-comparison.md), and neither depends on the middle nodes' bias. Below the row's level it
does: at 10..20 dBm no stack conducts and HD2 comes from the tubs' C(V) at the string nodes' bias,
which the operating point sets. There, at tt and ff, P2 rises by up to 5.2 dB (4x4 at ff, 10 dBm:
-66.95 to -61.77 dBm; the 12x12 and 16x16 by 0.2..2.8 dB) and hd2_hd3 falls by up to 5.3 dB; at ss
(the default gmin's 3.3 pA small beside the tubs' nanoamperes) nothing moves, and from 25 dBm up
nothing moves by more than 0.003 dB.

**gmin a decade lower.** At 1e-23 S no string node of the operating point moves by more than
0.24 uV (ff; 0 at tt and ss, at the printed six digits) - the 0.2 % of the -40 C offsets the gmin
current stands for - and hd2_hd3 at no level of the short form by more than 0.013 dB (the 4x4
at 23 dBm and tt, where the figure's own settling, settle_dB, is 0.009 dB; every other level and
stack within 0.005 dB, the long stacks at 23 dBm within 0.0003 dB). Between 1e-23 and 1e-24 S the
same figures move by up to 0.010 dB, of either sign, and from 1e-20 to 1e-25 S the 4x4's 23 dBm
figure at tt scatters over 34.390..34.409 dB without a trend: the transient's numerical scatter, a
quarter of the resolution. On the extracted view (short form, every stack and corner) the figures
at 1e-23 S are those at 1e-22 S within 0.008 dB. `tests/harm_ramp.test` repeats it for the 4x4
and 16x16 at tt and ff (operating point within 1 uV, hd2_hd3 within half the resolution);
`tests/stack_sp_op.test` the extracted 16x16's operating point in three element orders and at
1e-23 S (within 5 uV) and its transient at 23 dBm (tt).

**Convergence.** Every stack of tile/tile.plan at tt, ss and ff, schematic view, short form and
the long form's level sweep (10..30 dBm in 1 dB steps, with the width-asymmetry sweep's nine
decks), and the extracted view in the short and long forms: every operating point converges by
Newton from its start (no gmin or source stepping, no transient op) and every transient runs
to the end (no timestep collapse), under the bench's step limit.

**Extracted view.** The bench runs there now (the width-asymmetry sweep is a netlist change and
runs on the schematic view only: an asymmetric stack has no layout). The extracted 4x4 at ff
-40 C gives hd2_hd3 = 29.93 dB, below the 30 dB limit (33.18 / 38.54 dB at tt / ss; schematic
30.92 dB): P3 is 0.62 dB lower (-5.06 against -4.44 dBm) and P2 0.37 dB higher (-34.99 against
-35.36 dBm) than on the schematic view (not isolated; the likely cause is the drawn wiring's
resistance in series with the conducting strings, about 2.4 ohm per string, docs/layout.md). The
figure is the same at gmin 1e-23 S and its settling is 0.000 dB. The sign-off does not run stack_harm
(spec/open.tsv, signoff.extracted.*, issue 15 item 4); this is what it will find there.

## f. The capacitance trend

With series capacitance Cd = 203 fF per diode and a tub capacitance Cs = 17 fF (3.3 V reverse)
on every internal node, a string is a capacitive ladder whose input capacitance does not fall
as Cd/N but tends to Cs/2 + sqrt(Cs^2/4 + Cs Cd) = 68 fF. Hand (two strings plus the pad's own
tub, every internal node at the ends' potential; at -40 C the kit's junctions give Cd = 187.9 fF
at 0 V and Cs = 15.53 fF at 3.3 V):

| stack | pure 1/N (2 Cd/N) | hand, with the tubs, 27 C | ngspice tt 27 C | hand, -40 C | ngspice ff -40 C | first ngspice (default gmin) tt / ff | thesis measured / simulated (SOI) |
|---|---|---|---|---|---|---|---|
| 4x4 | 101.6 fF | 145.1 fF | 145.156 fF | 133.69 fF | 133.687 fF | 146.0 / 139.1 fF | 48 / 59 fF |
| 12x12 | 33.9 fF | 119.2 fF | 119.316 fF | 109.36 fF | 109.365 fF | 122.0 / 118.8 fF | 18 / 20 fF |
| 16x16 | 25.4 fF | 118.9 fF | 119.172 fF | 109.16 fF | 109.162 fF | 122.7 / 119.3 fF | 16 / 15 fF |

ngspice from `stack_sp` (schematic view) at its operating point (below). C falls strictly with
series count. At -40 C every figure is the hand ladder's within 0.01 %: the internal nodes sit at
the ends' potential (the 16x16's lowest 0.14 mV below). At 27 C the tubs' own reverse current
(83 fA each) is drawn through the p+/n-well junctions (24 pS each near 0 V) from both string
ends, the 16x16's lowest nodes sit 0.11 V below the ends, their junctions closer to forward
bias, and C is 0.04-0.23 % above the ladder; beyond the 16x16 (`compare -form long`,
docs/stack-comparison.md) the sag grows with the number of tubs and C rises again by 0.1 fF to
the 28x28. The test (`tests/stack_trend.test`) asserts this: at tt a fall of more than 10 % from
4x4 to 12x12, a strict fall of less than 2 % to the 16x16 and each figure within 0.5 % of the
hand ladder; at ff a strict fall and each figure within 0.1 % of the -40 C ladder; the 16x16's
lowest node 0.05..0.2 V below the ends at tt and within 1 mV at ff; every p+/n-well junction
above -3 n Vt (below).

**What was wrong (issue 14).** The first figures ran at ngspice's default gmin, 1e-12 S, which
ngspice places across every junction. A string's internal nodes float: each is tied to its
neighbours only by p+/n-well junctions near 0 V and loses its tub's n-well/p-sub reverse current
to SUB, so its DC level is set by the balance of those currents. The kit's `esd` models give,
per diode (8 fingers, 491 um^2 tub, tub at 3.3 V reverse):

| | -40 C | 27 C | 125 C |
|---|---|---|---|
| tub (dsub_2kv_mod) reverse current | 1.7e-19 A | 8.3e-14 A | 7.5e-9 A |
| p+/n-well (diodevdd_mod) conductance at 0 V (isr term, nr = 2) | 4.0e-14 S | 2.4e-11 S | 6.6e-9 S |
| their ratio: a node's offset per tub | 4.3 uV | 3.4 mV | 1.1 V |

gmin drew 3.3 pA per tub at 3.3 V - 40 times the tub's own current at 27 C and 2e7 times at
-40 C - through the forward-biased p+/n-well junctions: the 16x16's mid-string nodes sagged to
1.56 V at 27 C and to 0.11 V above SUB at -40 C (the old explanation of the flat trend, "the nodes sag to about
1.6 V", described the solver, not the silicon), and the -40 C figures were set by gmin (119.3 fF
for the 16x16 against 109.16 fF). Two numerical faults hid behind that gmin, and the first fix
(gmin 1e-17 S, reverted in 7faa8b2) met both:

- *Rounding.* ngspice solves for node voltages, not their changes, and the rounding of its
  Newton matrix - conductances from 0.8 S (a diode's series resistance) and 1000 S (the
  extracted milliohm metal) down to 4e-14 S (a p+/n-well junction at -40 C) - scales with them.
  With the string at 3.3 V above node 0 that is u x 0.8 S x 3.3 V = 3e-16 A (u = 1.1e-16, the
  unit roundoff) at each junction, 7 mV across 4e-14 S at -40 C (against reltol x 3.3 V =
  3.3 mV): below gmin 1e-15 S the -40 C long strings had no DC solution. In the extracted metal it is u x 1000 S x 3.3 V = 4e-13 A,
  more than a tub's 8e-14 A at 27 C: at gmin 1e-17 S the extracted 16x16's string nodes
  converged up to 0.56 V *above* the string ends (where no device can hold them), to a point set
  by Magic's element order - cpad_2g4 138.3 fF in one order, 141.8 fF in three shuffled orders,
  and in a clean-clone CI run no operating point at all.
- *Two DC solutions at 27 C.* The kit's diode model (ngspice level 1) carries the
  recombination/generation term (isr) only for junction voltages above -3 n Vt (-81 mV at 27 C);
  below, its reverse current drops to the diffusion term (1e-16 A), a step the silicon does not
  have (the generation current grows with reverse bias). The long strings then have a second DC
  solution in which the last junction of each string sits at -0.32 V and passes no current: the
  16x16 at 118.90 fF instead of 119.17 fF. The physical solution is the one with every junction
  above -3 n Vt, where the model is complete; started from every string node at the ends'
  potential, Newton finds it.

**The operating point now (issue 14, items 1 and 2; `stack/bench/sp.tcl`).**

- gmin 1e-22 S (`::sp::stackb::GMIN_SP`): 3.3e-22 A per junction at 3.3 V, below 0.2 % of the
  smallest device current of the stack (the tub at -40 C). The devices set every node.
- The deck's reference is the string's potential: pad = RET = node 0, SUB = -3.3 V (the same
  circuit; pad DC = RET = VDD = 3.3 V above SUB, every source an AC short to node 0 as before).
  The string nodes then sit within the devices' own offsets of 0 V, where double precision
  resolves femtoamperes.
- Model section `rf` (`models/stackpad.lib`): the extracted metal's DC resistance at least
  10 ohm - a finger's own series resistance (9.95 ohm), so it adds no conductance the devices do
  not already have; the largest DC metal current (about 110 nA at 125 C) drops 1.1 uV on it - and
  its AC resistance as extracted (ngspice `ac=`, written by the extraction for every metal
  resistor).
- Every string node started at the ends' potential (`.nodeset`), which selects the physical
  solution above.

**What biases the mid-string nodes at -40 C.** The p+/n-well junctions' own
recombination/generation conductance (isr, 4e-14 S per diode) against the tub's diffusion
current (1.7e-19 A): the nodes sit 4 uV per tub below their neighbours, the 16x16's lowest
0.14 mV below the ends. They are not floating in time either: a power-up transient of the 16x16
at -40 C (pad and RET rising 3.3 V above SUB in 1 us, gmin 1e-22, reltol 1e-4; a check run, not a
bench) leaves the middle node 3.0 V low (the tubs' capacitance holds it near SUB), 0.12 V low after
100 s, 0.28 mV after 300 s and 0.131 mV from 600 s on - the DC solution (0.140 mV) within the
transient's tolerance. The assumption stated for the cold figures is therefore a tile biased for
some minutes before the RF measurement. The kit models hold no other current at these nodes (no
surface or edge term for the tub); a silicon generation current in the tub would only need to
stay below the p+/n-well junctions' conductance times a millivolt (4e-17 A per tub) to leave the
figures unchanged.

**Why 1e-22 S is small enough, and the figures are the devices': both views, every stack and
corner.** The bench's figures against the same run with gmin a decade lower (1e-23 S), with the
extracted netlist's (or the schematic netlist's) elements in five shuffled orders, and with reltol
ten times tighter (1e-4; ngspice's default 1e-3 is the bench's):

| stack | view | corner | cpad_2g4 (fF) | rl_5g (dB) | at 1e-23 S | 5 element orders | reltol 1e-4 |
|---|---|---|---|---|---|---|---|
| 4x4 | schematic | tt 27 C | 145.156 | 18.9235 | same | same | same |
| 4x4 | schematic | ss 125 C | 160.400 | 18.0709 | same | same | 160.392 / 18.0713 |
| 4x4 | schematic | ff -40 C | 133.687 | 19.6292 | same | same | same |
| 4x4 | extracted | tt 27 C | 176.585 | 17.2510 | same | same | same |
| 4x4 | extracted | ss 125 C | 192.685 | 16.5126 | same | same | 192.680 / 16.5128 |
| 4x4 | extracted | ff -40 C | 165.099 | 17.8236 | same | same | same |
| 12x12 | schematic | tt 27 C | 119.316 | 20.6056 | same | same | same |
| 12x12 | schematic | ss 125 C | 138.816 | 19.3061 | same | same | 138.811 / 19.3064 |
| 12x12 | schematic | ff -40 C | 109.365 | 21.3555 | same | same | same |
| 12x12 | extracted | tt 27 C | 142.404 | 19.0868 | same | same | same |
| 12x12 | extracted | ss 125 C | 165.813 | 17.7869 | same | same | 165.807 / 17.7872 |
| 12x12 | extracted | ff -40 C | 132.330 | 19.7160 | same | same | same |
| 16x16 | schematic | tt 27 C | 119.172 | 20.6160 | same | same | same |
| 16x16 | schematic | ss 125 C | 146.215 | 18.8606 | same | same | same |
| 16x16 | schematic | ff -40 C | 109.162 | 21.3714 | same | same | same |
| 16x16 | extracted | tt 27 C | 142.109 | 19.1045 | same | same | same |
| 16x16 | extracted | ss 125 C | 176.403 | 17.2587 | same | same | 176.401 / 17.2588 |
| 16x16 | extracted | ff -40 C | 131.945 | 19.7409 | same | same | same |

("same": the bench's six digits.) The -40 C figures are stable against the tolerance. At 125 C
the tubs' nanoamperes pull each string's far nodes down to SUB (a real nonlinear solve) and the
tighter Newton tolerance moves cpad_2g4 by at most 0.008 fF (0.005 %). The operating point takes
10 / 12 / 33 Newton iterations (extracted 16x16 at ff / tt / ss; 920 at ff before).
`tests/stack_sp_op.test` repeats the extracted 16x16's rows (three orders, 1e-23 S, reltol 1e-4)
in every `make test`. The harmonic bench (`stack_harm`) runs at the same operating point (gmin
1e-22 S, the string's reference, the nodes started at the ends'), solved at its tighter
tolerances in section `dc` without the p+/n-well rs (section e); `stack_leak` at its own gmin
1e-18 S.

On bulk the trend flattens after about six diodes: longer stacks add voltage and leakage
margin but no capacitance benefit. Levers: a smaller tub (tighter n+ contact layout), a
higher tub bias, or fewer fingers per diode. The thesis figures are comparison points only.

## g. The tub (n-well/p-substrate) model (issue 30, design review a)

Every stack diode's tub forms an n-well/p-substrate junction from its cathode to SUB, biased
0..3.3 V reverse in the tile, and at 2.4 GHz its capacitance hangs on every string node (section
f). The kit has two models for it, and they disagree by 2.5x on that capacitance:

| | `dsub_2kv_mod` (sg13g2_esd.lib) | `ddnwpsub` (diodes.lib) |
|---|---|---|
| where in the kit | sg13g2_esd.lib:24, the substrate diode of the ESD cell `diodevdd_2kv` (lines 29-34: `dsub_2kv VSS VDD dsub_2kv_mod area=sub_A pj=sub_P`, sub_A = 224.9559, sub_P = 81.12, line 30) | diodes.lib:225-306, the outer junction of `isolbox` (line 139: `xdnwpsub NWell bn ddnwpsub`) |
| which silicon | the n-well of the kit's own p+/n-well ESD diode: sub_A and sub_P are exactly its drawn NWell box, 6.63 x 33.93 um (libs.tech/magic/diodevdd_2kv.tcl:27-28, 1326 x 6786 units of 5 nm); the kit's LVS recognises that diode only without nBuLay (libs.tech/klayout/tech/lvs/rule_decks/esd_derivations.lvs:36, 42, 50) - plain NWell on p-substrate, as our tubs | the isolation box: LVS recognises it only with nBuLay (diode_derivations.lvs:62) and its n terminal is the nBuLay (line 74); the model's area term (`ab = w x l` of the box, diodes.lib:229, 247) is the buried layer's bottom, its sidewall term (`pb`, 247) the NWell ring facing p-well, its width `xd` the pWellBlock gap (0 here: our generator draws no pWellBlock, the tub meets p-well as at xd = 0) |
| documentation | none: no header, no fitting range, no statement of what was fitted (sg13g2_esd.lib:1-21 is the licence and "COMMON ESD MODELS") | diodes.lib:90-106: testfield T327, lot PQE701, its scope line naming this kit (SG13G2) among the vendor's 0.13 um processes, -40..125 C, DC -80..1 V, "designed for reverse direction" |
| capacitance terms | area only: cj = 99.77 aF/um^2, vj = 0.4547 V, m = 0.5 (default); no cjsw, so the `pj=sub_P` the kit passes adds nothing (ngspice level 1: cjsw defaults to 0) | area cj = 70.13 aF/um^2 (mj 0.387, vj 0.336; line 297), sidewall cjsw = 471.3 aF/um at xd = 0 (mjsw 0.284, php 0.637; line 300), 14.4 um of corner at 389.8 aF/um (lines 246, 289) |
| the 4x4's tub (19.36 x 25.36 um, 491 um^2, 89.4 um), 3.3 V reverse, 27 C | 17.05 fF (all area) | 41.85 fF: area 13.7, sidewall 25.1, corner 3.1 fF |
| at -40 / 125 C | 15.53 / 14.75 fF | 39.53 / 35.00 fF |

(ngspice 2.4 GHz AC of each model alone on that tub, kit `dio_tt`; the process specification
`libs.doc/doc/SG13G2_os_process_spec.pdf` gives no n-well/p-substrate capacitance.)

**Decision: the tub's capacitance is judged with `ddnwpsub`.** Why:

1. *The sidewall.* A drawn n-well meets the p-well (the kit's default outside NWell) along its
   whole perimeter; that junction is the most heavily doped of the tub's and carries a
   capacitance per um that `ddnwpsub` fits (471 aF/um at 0 V, the NWell ring against p-well at
   xd = 0: the same layers and the same neighbour as our tubs) and `dsub_2kv_mod` does not
   have at all. `dsub_2kv_mod` gives the kit's own ESD cell 22.4 fF at 0 V in all - less than
   `ddnwpsub`'s sidewall of that cell alone (38.2 fF) - and scales by area only: for a tub
   with a smaller perimeter-to-area ratio than its 0.36 /um cell (ours 0.18 /um) it moves
   sidewall charge it never had into area, for a thin tub it loses it.
2. *The fitting range.* Our use - 0..3.3 V reverse, -40..125 C, small signal - is inside
   `ddnwpsub`'s stated range (-80..1 V, -40..125 C, reverse direction). `dsub_2kv_mod` states
   none; its rs (4.759, divided by the area) and ikf are those of a forward-conducting ESD
   path (section a: the ESD models are used for what they conduct).
3. *What is left uncertain* is the bottom: `ddnwpsub`'s area term is the nBuLay's bottom, not
   an n-well's. Both face the lightly doped substrate, and the two models' area terms are
   70 and 100 aF/um^2. With `dsub_2kv_mod`'s area term under `ddnwpsub`'s sidewall and corner
   the 4x4's tub would be 45.2 fF instead of 41.9 fF at 27 C: `ddnwpsub` may still be low by
   about 3 fF per tub (8 %), not high. The evidence does not favour the smaller model on any
   term, and where it is not settled (the bottom), the rule is the larger capacitance - which
   is `ddnwpsub` again.

**What stays with `dsub_2kv_mod`:** conduction (sections esd and dc: HBM, TLP, harmonics). There
the tub matters as a forward or breaking-down path to SUB (with SUB floating the pad-end tub's
bv = 10 V clamps the 2 kV peak, `docs/layout.md`), which is what the ESD cell's model is for;
`ddnwpsub`'s series resistances (5e5 and 1e4 ohm) and its edge breakdown (nbv 0.5) are those of
a reverse-bias fit: a check run of the 4x4's 2 kV HBM deck at ff with `ddnwpsub` tubs stopped at
60 ps ("timestep too small" at a string node), where the `dsub_2kv` deck gives 10.67 V. Leakage
(section leak) already uses `ddnwpsub`.

**Where it is.** Section `rf_ddnw` of `models/stackpad.lib` is section `rf` with `ddnwpsub`
tubs. The row's model is `::sp::stackb::TUB_ROW` (`stack/bench/sp.tcl`): **`ddnwpsub` since
issue 30**. `stack_sp -form long` runs the other model beside it (run folder `tub_dsub_2kv/`,
both figures in `tub_variant.tsv`, and in each datasheet's "The tub model's sensitivity"); the
short form of CI keeps one run per corner; the sizing study reports both at every point. The
switch moved cpad_2g4 and rl_5g of every stack, view and corner (4x4 on the schematic:
cpad_2g4 199.71 / 199.38 / 186.41 fF at tt / ss / ff against 145.16 / 160.40 / 133.69 fF with
`dsub_2kv`; extracted 232.63 / 231.81 / 219.38 fF against 176.3 / 192.5 / 164.8 fF), and every
stack's extracted cpad_2g4 now fails (section i, `spec/open.tsv`). With `ddnwpsub` the 4x4's
worst cpad_2g4 corner is tt (27 C), not ss: its capacitance has no temperature rise to outweigh
the tubs' own fall at 125 C. (Issue 43 replaced this: below.)

### One rule for every row (issue 43)

Where the kit's two models of the tub disagree and its documentation does not settle which is
right, each row is judged with the model that gives the worse figure for that row, and the other
figure is written beside it. Row by row, as built (the figures: `tclsh stackpad bench ...` on the
4x4 of `tests/cases/stacks/s4x4.stack`, the extracted view after `tclsh stackpad layout` and
`pex`; tests/tub_bound.test holds each claim below):

| row | judged with | why | beside it |
|---|---|---|---|
| cpad_2g4, rl_5g | the worse of `ddnwpsub` and `dsub_2kv` (the larger C, the smaller RL), at 27 C and below the kit models' own figures, above 27 C each model's hot bound (below) | both models run the S-parameter bench; the larger capacitance is `ddnwpsub` at every corner so far | `tub_variant.tsv` of each run folder: every model's kit figure and, above 27 C, its bound |
| hbm_peak | the zap with every tub as `dsub_2kv_mod` without breakdown (bv raised to 1000 V by `altermod` in the deck; `::sp::stackb::tub_nobv`), a bound | `ddnwpsub` breaks down at its n-well/p-well edge at 13.54 V (bottom 94.7 V), `dsub_2kv_mod` at 10 V; a tub's breakdown diverts zap current past the string, so the later breakdown gives the higher peak. `ddnwpsub` does not run the zap (next paragraph). The bound's peak is not below that of any tub that breaks down later than the pad gets: where the bound stays below 13.54 V, as on every stack of the plan, it is what `ddnwpsub`'s breakdown would give | the kit's `dsub_2kv_mod` peak in `report.txt`; a bound below it stops the bench |
| hd2_hd3 | the worse of `dsub_2kv_mod` (sections `dc`, `esd`) and `ddnwpsub` (sections `dc_ddnw`, `esd_ddnw`), the latter as a bound over ngspice's charge step in its area element (below) | both now run the harmonic transient at 23 dBm, where the pad-end tub is forward biased (the pad swings to -0.63 V against SUB on the 4x4 at ff); `ddnwpsub` gives the smaller margin on every stack and corner so far | `tub_harm.csv` of each run folder and stack_harm's `report.txt`: `dsub_2kv_mod`'s figure, `ddnwpsub`'s deck figure and its bound |
| leak_27, leak_125 | `ddnwpsub` (section `leak`) | its fitted reverse range; `dsub_2kv_mod` states none | - |

**Why `ddnwpsub` did not run a transient that forward-biases a tub, and how it runs now.** Its
corner element `doutcapcorner` (`doutcapcorner_mod`, sidewall capacitance only, pj = 14.4 um, php
0.51 V, mjsw 0.303 at xd = 0) stopped ngspice's transient ("timestep too small") the moment its
junction was forward biased past fcs x php = 0.5 x 0.51 = 0.255 V; none of `method=gear`, a 1 ps
or 0.1 ps maximum step, gmin 1e-15 S, reltol 1e-3 and 1e-5, abstol 1e-15 with chgtol 1e-18, xmu
0.49, itl4 100, or 0.1 to 100 ohm in series with each tub moved it. The cause is ngspice's, not the
kit's: ngspice-45's level-1 junction continues a sidewall's depletion charge past fcs x php as
czeroSW x F1 + ..., with F1 = phi (1 - (1 - fc)^(1 - m)) / (1 - m) of the *bottom* junction (vj,
m, fc), where the SPICE formula continues the sidewall's own charge (php, mjsw, fcs). The charge
therefore steps at the transition by czeroSW (F1(vj, m) - F1(php, mjsw)). The corner card has no
bottom junction (cj 0), so vj and m keep ngspice's defaults 1 V and 0.5 and its charge steps *up*
by 5.61 fF x (0.586 - 0.281) V = 1.71 fC at 27 C, which the transient cannot cross. ngspice's
published source (dioload.c) writes the forward branch as `czeroSW*here->DIOtF1`; the area
element's step, measured against the same formula from the kit's card, agrees to 0.01 %
(tests/tub_harm.test, tub-step-formula).
With cj 0 the corner's vj and m enter nothing else (its bottom charge is 0 x ...): the harmonic
bench sets them by `altermod` to the corner's own php and mjsw (`::sp::tub::corner_fix`, read from
the kit's card; ngspice's `altermod` sets only the first parameter of a line, so two lines per
tub), which removes the step and changes no capacitance and no current of the tub
(tests/tub_harm.test: DC current and 2.4 GHz capacitance of a 4x4 tub at -3.3, -1, 0 and 0.2 V
forward, at -40, 27 and 125 C, identical; the forward ramp that stopped at 0.255 V runs to 0.79 V).
The kit's files are not touched and no copy of them is used.

The area element `doutcaparea` has a bottom junction of its own (vj 0.3357 V, mj 0.3874), so its
sidewall charge steps too, *down* by cjsw P (0.190 - 0.348) V at fcs x php = 0.3186 V (27 C):
-6.686 fC on the 4x4's tub. ngspice runs through a downward step, but the step is ngspice's, not
the kit model's, and it cannot be removed without changing the bottom junction. `::sp::tub::steps`
measures it at each corner's temperature (a ramp across it: -6.685 fC and 0.31860 V at 27 C
against -6.686 fC and 0.31861 V from the card; -4.63 fC at 0.388 V at -40 C, -10.2 fC at 0.212 V
at 125 C), and the row takes a bound over it (`post/tub_step.py`): a tub that crosses its threshold
c times in the 20-period window injects charge impulses whose current at any harmonic is at most
2 |dq| c / (20 T); times the pad's impedance at a harmonic (at most 25 ohm: the source and load in
parallel, a passive stack beside them only lowers it) and a factor K = 2 for the stack's conversion
between harmonics, that is delta, and the bound is P3(|V3| - delta) - max(P2(|V2| + delta), floor).
K = 2 is measured, not derived: the step's effect on a lone junction of an own card (the card with
the step against the same card without it) reached 0.52 of delta (1.04 x ZH x the impulses), and
charge pulses of the step's size injected at the 4x4's pad-end crossings at ff moved the 2nd and 3rd
harmonics by 0.40-0.48 of delta / K (tests/tub_harm.test, tub-step-junction and tub-step-stack; a
factor of two in the step fails the first).

**hd2_hd3 with both tub models** (`tclsh stackpad measure -form short`, issue 43, working tree on
1d793bb; `tub_harm.csv` of each stack_harm run folder), dB at 23 dBm, schematic / extracted:

| stack, corner | `dsub_2kv_mod` | `ddnwpsub` deck | `ddnwpsub` bound (row) |
|---|---|---|---|
| 4x4 tt (27 C) | 34.40 / 33.66 | 32.51 / 31.88 | **30.94 / 30.35** |
| 4x4 ss (125 C) | 40.50 / 39.66 | 38.85 / 37.84 | **38.85 / 37.84** (no crossing) |
| 4x4 ff (-40 C) | 30.92 / 30.24 | 29.09 / 28.35 | **28.03 / 27.32** (fails) |
| 3x3 tt / ss / ff | 49.41 / 53.11 / 48.37 (schematic) | 46.39 / 50.82 / 45.15 | same (no crossing) |

The 4x4 fails hd2_hd3 at ff on both views with `ddnwpsub` (`spec/open.tsv`); its deck figure 29.09 dB
on the bare schematic is the study's 29.13 dB of issue 43 within 0.05 dB (that study folded the
corner element into the area element, whose sidewall has php 0.637 V instead of 0.51 V). Even
without its step the kit's `ddnwpsub` gives 1.6-3.3 dB less margin than `dsub_2kv_mod`: its larger
capacitance and its sidewall terms in forward bias. The 12x12 and 16x16 fail by 30 dB either way.
The HBM row keeps its bound (tubs without breakdown): with the corner's fix `ddnwpsub` may now run
the zap, which was not tried in issue 43.

**The bound's figures.** 4x4, 2 kV, SUB floating (`tclsh stackpad bench stack_hbm
tests/cases/stacks/s4x4.stack -corners "tt ss ff" -view extracted`, 2026-12-17): bound 12.37 /
12.09 / 12.53 V at tt / ss / ff against the kit's `dsub_2kv_mod` 11.965 / 11.65 / 12.17 V; the
schematic does not move (10.50 / 10.22 / 10.67 V both ways: its peak stays below where
`dsub_2kv_mod` conducts in breakdown). The bound stays below `ddnwpsub`'s 13.54 V edge
breakdown on the 4x4 and the 3x3 (10.15-10.48 V extracted); the 12x12 and 16x16 reach 30-48 V
with the bound (spec/open.tsv), past that edge, where `ddnwpsub`'s tubs would conduct and the
bound lies above what that model would give. The clamp path's stack zaps (clamp_hbm, the central block's
zap path) take the same tubs (`::sp::stackb::tub_nobv`), and that moves the zap path: with the
pad-end tub no longer breaking down into SUB = VSS, the whole +2 kV zap runs through the string
and the clamp (1.288 A in the clamp of a 1.288 A zap at tt), and the RF pad peaks at 14.60 /
14.97 / 14.38 V on the schematic view and 17.06 / 17.42 / 16.77 V on the extracted one at tt /
ss / ff (clamp_hbm in `tclsh stackpad measure -form short` through `make test` on 3b5384e,
tests/measure.test's zap path), against 10.81 V (schematic) and 11.02 V (extracted) at tt before (half the
zap through that tub's breakdown at 10 V). The -2 kV zap is unchanged (the pad-end tub's forward junction carries it,
-1.21 V at tt). These are reported figures of the clamp path, not spec rows; they say that the
RF pad's +2 kV peak through the clamp depends on where the tub breaks down, which only a
measurement of the tub's breakdown on silicon settles. Where that zap does not run with the
bound at any max step (the planted rcut100 clamp lets the pad pass 18 V), clamp_hbm takes the
kit's tubs and its report says so (`tubs_bound_<zap>` 0).

**The hot capacitance, bounded** (`stack/bench/tub.tcl`). Both tub models lower their junction
potentials linearly with temperature (level 1, tlevc 0), and with them their capacitance: the
4x4's `ddnwpsub` tub falls from 41.85 fF at 27 C to 35.00 fF at 125 C, `dsub_2kv_mod`'s from
17.05 to 14.75 fF, where a depletion capacitance at a fixed 3.3 V reverse bias rises a little
when hot. Each capacitance-only term is C(V) = C0 / (1 + V/phi)^m = K (phi + V)^-m with K = C0
phi^m set by the doping; the most it can reach if its built-in potential fell to zero is
K V^-m = C0 (phi/V)^m. The bound takes every term of the kit's card at its tnom (27 C), read
from the kit's files (`ddnwpsub`: `doutcaparea` area cj 70.13 aF/um^2, vj 0.3357 V, mj 0.3874
and sidewall cjsw 471.3 aF/um, php 0.637 V, mjsw 0.284; `doutcapcorner` 14.4 um at 389.8 aF/um,
php 0.51 V, mjsw 0.303; `dsub_2kv_mod` cj 99.77 aF/um^2, vj 0.4547 V, m 0.5), raised so; the
terms at 27 C match ngspice's capacitance of the same tub to 1e-4 (tests/tub_bound.test,
tub-terms-27). Everything that conducts stays at the corner's temperature: in the bench each
tub is the kit model at 125 C plus a linear capacitor (`C_hot` of `models/stackpad.lib`,
`spd_hot_a anw + spd_hot_p pnw + spd_hot_k`) that lifts it to the bound, its coefficients the
bound's minus the kit model's own at that temperature (three tub sizes, one ngspice AC run).
The 4x4 tub: bound 43.80 fF (`ddnwpsub`) and 18.18 fF (`dsub_2kv`) against the kit's 41.97 /
40.90 / 35.00 fF and 17.13 / 16.65 / 14.75 fF at 40 / 85 / 125 C; a bound below the kit's own
figure stops the bench (`::sp::tub::problems`; a planted figure 1e-6 above the bound is named).
A pWellBlock gap (issue 44) enters the same cards' expressions through xd; with a gap the kit's
`ddnwpsub` has no capacitance when hot (its sidewall junction potential falls below zero above
100 / 80 / 40 C for 0.62 / 1 / 2 um), and the bench then takes the tub's conduction alone (its
capacitance elements zeroed by `altermod`, `::sp::tub::neutral_lines`: the DC current unchanged)
with the bound as its whole capacitance, the kit's figure NaN beside it; the bound is held against
the kit's own figure up to where the kit solves (tests/gap.test).

The 4x4's cpad_2g4 at ss (125 C): **217.77 fF** with `ddnwpsub`'s bound (the row), 199.38 fF
with the kit's own `ddnwpsub`, 168.59 / 160.39 fF with `dsub_2kv`'s bound / kit model; rl_5g
15.47 dB. ss, not tt, is now the worst corner; the schematic 4x4, 12x12, 16x16 and 3x3 all fail
cpad_2g4 at ss (217.8, 202.5, 202.5, 209.2 fF). The second route, the ladder of section c
(tests/cpad_ladder.test), reproduces the kit model's figures within 1 % at tt, ss and ff and the
bound at ss.

## h. Four-series sizing study: capacitance against HBM (issue 30, item 1, the analysis)

`tclsh stackpad sizing` (README, "Sizing study"; `stack/bench/sizing.tcl`): per sizing a
temporary four-series description (finger_l 1.26 um), cpad_2g4 at ss (125 C) with both tub models
(the row model first - `dsub_2kv` when this section was run, `ddnwpsub` since issue 30, section g - and the other beside it) and, at ff (-40 C), the 2 kV peak
(both polarities, the worse kept) and the zap voltages at which the peak reaches 11.2 V (the
hbm_peak limit) and 9.3 V (the oxide's DC breakdown, section d) by `stack_hbm`'s own bisection
(8 steps of 0..4 kV: +-7.8 V). Wiring on the schematic view: a lumped R in series with each string
and a C from the pad to RET per string - ideal elements of this study only (`bench_wire`, never in
a description or a signed-off netlist). Run on this branch (2 workers, about 2 min each):
`sizing -rwire "0 0.5 1.0" -cwire "0 10 30"` (below), `sizing -sizes "8x22 8x23.12 8x24 8x25 8x26
9x24" -rwire "0 0.25 0.5 0.75 1.0" -cwire "0 0 0 0 0"` (R alone) and `sizing -view extracted
-sizes "8x23.12 8x24 9x24"` (today's generator, before issue 15's wiring).

| sizing (fingers x um) | p+ per diode | wiring per string | C 2.4 GHz ss 125 C, dsub / ddnwpsub | 2 kV peak ff -40 C | zap at 11.2 V ff | zap at 9.3 V ff |
|---|---|---|---|---|---|---|
| 7x20 | 176.4 um^2 | none | 122.2 / 159.4 fF | 11.72 V | 1648 V | 1195 V |
| 8x20 | 201.6 | none | 139.2 / 177.1 | 11.61 | 1867 | 1367 |
| 8x23.12 (today's 4x4) | 233.1 | none | 160.4 / 199.4 | 10.67 | 2164 | 1586 |
| 8x24 | 241.9 | none | 166.4 / 205.7 | 10.43 | 2242 | 1648 |
| 9x24 | 272.2 | none | 186.7 / 226.1 | 9.74 | 2523 | 1852 |
| 10x25 | 315.0 | none | 215.5 / 255.0 | 8.98 | 2914 | 2133 |
| 12x24 | 362.9 | none | 247.8 / 287.1 | 8.34 | 3352 | 2445 |
| 2x4x23.12 (two strings each way) | 116.5 | none | 163.8 / 238.2 | 10.67 | 2164 | 1586 |
| 8x23.12 | | 0.5 ohm, 10 fF | 180.4 / 219.4 | 11.31 | 1961 | 1445 |
| 8x24 | | 0.5 ohm, 10 fF | 186.4 / 225.7 | 11.07 | 2039 | 1492 |
| 9x24 | | 0.5 ohm, 10 fF | 206.7 / 246.1 | 10.38 | 2258 | 1664 |
| 8x23.12 | | 1.0 ohm, 30 fF | 220.4 / 259.4 | 11.95 | 1805 | 1320 |
| 8x24 | | 1.0 ohm, 30 fF | 226.4 / 265.7 | 11.72 | 1867 | 1367 |
| 9x24 | | 1.0 ohm, 30 fF | 246.7 / 286.1 | 11.02 | 2055 | 1508 |
| 8x23.12 extracted (today) | | as drawn | 192.7 / 231.9 | 11.89 | 1430 | 1055 |
| 8x24 extracted (today) | | as drawn | 199.3 / 238.8 | 11.89 | 1461 | 1070 |
| 9x24 extracted (today) | | as drawn | 220.5 / 260.0 | 11.87 | 1586 | 1164 |

(The full table, with rl_5g and every wiring point: `build/report/sizing.tsv`; the plot
`sizing.png`: C against the 11.2 V zap, one point per sizing and wiring, each sizing's wired points
joined to its bare one, the other tub model hollow, the 200 fF and 2 kV lines.)

What the numbers say:

- **C per kV.** Without wiring, C at 2.4 GHz (ss) per kV of the 11.2 V zap (ff) is 73.9-74.6 fF/kV
  for every single-string sizing with `dsub_2kv` tubs (the schematic study's "about 74" holds), and
  85.7-96.7 fF/kV with `ddnwpsub` tubs (their larger capacitance grows with the tub's perimeter);
  two parallel strings per direction cost 75.7 / 110 fF/kV: the same conduction with twice the
  tubs. At 2 kV, with no wiring at all, a four-series stack therefore needs about 148 fF
  (`dsub_2kv`) or 185-190 fF (`ddnwpsub`) of the 200 fF.
- **The wiring's share.** The lumped C adds exactly its value per string to cpad_2g4 (20.0 fF for
  10 fF on each of the two strings; tests/sizing.test) and does not move the peak; the lumped R
  raises the 2 kV peak by 1.28-1.29 V per ohm of each string (0.64 V per ohm with two strings per
  direction), as the 1.29 A peak current says. Parallel strings are worse on both counts: more
  tubs, and the wiring's C counted on four strings.
- **What a 4x4 can afford** (`build/report/sizing_budget.tsv`; R from the 2 kV peak's rise per
  ohm, C from the capacitance budget at ss):

  | sizing | 2 kV peak bare | R per string, at most | C per string, at most: dsub_2kv / ddnwpsub tubs |
  |---|---|---|---|
  | 8x22 | 11.00 V | 0.16 ohm | 23.6 / 4.3 fF |
  | 8x23.12 | 10.67 V | 0.41 ohm | 19.8 / 0.3 fF |
  | 8x24 | 10.43 V | 0.60 ohm | 16.8 fF / none (205.7 fF bare) |
  | 8x25 | 10.18 V | 0.79 ohm | 13.4 fF / none |
  | 8x26 | 9.95 V | 0.97 ohm | 10.0 fF / none |
  | 9x24 | 9.74 V | 1.14 ohm | 6.6 fF / none |

  With `dsub_2kv` tubs the affordable wiring runs from 0.16 ohm / 24 fF to 1.1 ohm / 7 fF per
  string, about C <= 26 fF - 17 fF/ohm x R; 0.5 ohm and 10 fF fit the 8x24 (186.4 fF and 11.07 V:
  13.6 fF and 0.13 V left). With `ddnwpsub` tubs - the model section g judges the row with - a
  four-series stack affords at most about 0.16 ohm with 4 fF, or 0.41 ohm with 0.3 fF, per
  string: no drawn wiring.
- **Today's drawn wiring** (before issue 15's): 16.1-16.9 fF per string (extracted minus schematic
  C at ss, halved) and, from the 11.2 V zap (1430-1586 V, against 2164-2523 V bare), the HBM loss of
  about 2 ohm of lumped R per string; the 2 kV peak itself sits at 11.87-11.89 V for every size,
  where SUB floating lets the pad-end tub break down (bv 10 V; "Findings" below) and hides the rest. No
  size gets the extracted stack under 11.2 V with that wiring: the 9x24 already costs 220.5 fF.

**Where this leaves item 1.** With the row judged with `ddnwpsub` (section g) no four-series
sizing meets cpad_2g4 and hbm_peak together once any realistic wiring is added; with `dsub_2kv`
the 8x24 would, if its wiring stayed within 0.60 ohm and 16.8 fF per string. Issue 15's wiring
measures 1.43 ohm and about 16 fF per string: section i reruns the study on the extracted view
and decides. Neither limit nor condition is moved here.

Margins of every row of the 8x24 on the schematic view without wiring (`bench ... -form long`,
tt / ss / ff; a temporary description, not a block of the plan):

| row | tt 27 C | ss 125 C | ff -40 C | limit | worst margin |
|---|---|---|---|---|---|
| cpad_2g4, dsub_2kv (ddnwpsub) | 150.54 (206.04) fF | 166.37 (205.66) fF | 138.65 (192.28) fF | <= 200 fF | 33.6 fF at ss (-6.0 fF at tt) |
| rl_5g, dsub_2kv (ddnwpsub) | 18.61 (15.94) dB | 17.76 (15.96) dB | 19.32 (16.52) dB | >= 15 dB | 2.76 dB at ss (0.94 dB at tt) |
| hbm_peak (zap at 11.2 V, 6 steps) | 10.26 V (2281 V) | 9.98 V (2594 V) | 10.43 V (2219 V) | <= 11.2 V | 0.77 V at ff |
| hd2_hd3 | 34.24 dB | 40.44 dB | 30.80 dB | >= 30 dB | 0.80 dB at ff (today's 4x4: 0.92 dB) |
| leak_27 | 0.028 pA | 0.028 pA | 0.028 pA | <= 1 nA | 1 nA |
| leak_125 | 2.564 nA | 2.564 nA | 2.564 nA | <= 50 nA | 47.4 nA |

**The diode model's fitted range.** `diodevdd_mod` scales by area only and was fitted on one
p+ stripe 1.26 um x 27.78 um (P/A 1.659 /um, section a). Every sizing keeps finger_l at 1.26 um,
so P/A = 2/1.26 + 2/finger_w: 1.687 /um at 20 um, 1.671 at 24 um, 1.667 at 25 um (+0.5..1.7 % off
the fit); finger_w >= 13 um keeps it within 5 %, and the input's 50 um (1.627 /um) too. The finger
count only multiplies fitted stripes. The 2 kV peak current density is 3.6-7.3 mA/um^2 of p+ for
every sizing here (5.5 at 8x23.12), against 38 mA/um^2 in the kit's cell at the 2 kV of its
name (1.33 A on 35 um^2): well below the densities its model is meant for. Reasonable: 6..12 fingers of 13..50 um; below
6 fingers the tub turns long and thin (more perimeter per area, more `ddnwpsub` sidewall C).

## i. The 4x4 after issue 15's wiring: trade, attempts and decision (issue 30)

**Re-run under issue 43's rule** (section g, "One rule for every row"): the study's C at ss is
now stack_sp's, each tub model at its hot bound and the larger the row's; its peaks take the tubs
without breakdown, as hbm_peak does. The table below, its C per kV and
`docs/review/sizing_extracted.{tsv,png}` are that run's (`STACKPAD_JOBS=2 tclsh stackpad sizing
-view extracted -sizes "8x23.12 8x24 9x24 10x25 12x24"`, working tree after 7df8dba, 2026-12-18,
about 4 min); the figures before the rule are in git history (828bee0).

**The trade on the extracted view.** `tclsh stackpad sizing -view extracted -sizes "8x23.12 8x24
9x24 10x25 12x24"` (issue 15's generator: ESD-grade straps, honest extraction; 4 workers, about
3 min): per sizing the schematic point without wiring and the drawn, extracted one. C at 2.4 GHz
at ss (125 C), each tub model at its hot bound, `ddnwpsub` the larger (the row's) and `dsub_2kv`
beside it; rl_5g not shown (below 15 dB on every extracted point); the 2 kV
peak at ff (-40 C), the worse polarity; the zap voltages at which the peak reaches 11.2 V (the
limit) and 9.3 V (the oxide's DC breakdown, section d), bisection in 8 steps of 0..4 kV.

| sizing | view | C ss, ddnwpsub / dsub_2kv (hot bounds) | 2 kV peak ff | zap at 11.2 V | zap at 9.3 V | C per kV at 11.2 V, ddnwpsub / dsub_2kv |
|---|---|---|---|---|---|---|
| 8x23.12 (the 4x4) | schematic | 217.8 / 168.6 fF | 10.67 V | 2164 V | 1586 V | 100.6 / 77.9 fF/kV |
| 8x23.12 (the 4x4) | extracted | 250.9 / 200.9 fF | 12.53 V (neg.) | 1680 V | 1242 V | 149.3 / 119.6 fF/kV |
| 8x24 | schematic | 224.7 / 174.8 | 10.43 | 2242 | 1648 | 100.2 / 78.0 |
| 8x24 | extracted | 258.1 / 207.5 | 12.25 | 1742 | 1273 | 148.1 / 119.1 |
| 9x24 | schematic | 247.3 / 196.2 | 9.74 | 2523 | 1852 | 98.0 / 77.7 |
| 9x24 | extracted | 282.0 / 230.2 | 11.49 | 1930 | 1414 | 146.1 / 119.3 |
| 10x25 | schematic | 279.3 / 226.4 | 8.98 | 2914 | 2133 | 95.9 / 77.7 |
| 10x25 | extracted | 314.8 / 261.4 | 10.79 (neg.) | 2117 | 1555 | 148.7 / 123.5 |
| 12x24 | schematic | 314.9 / 260.2 | 8.34 | 3352 | 2445 | 94.0 / 77.6 |
| 12x24 | extracted | 351.2 / 296.2 | 10.26 (neg.) | 2305 | 1695 | 152.4 / 128.5 |

The run's table and plot are committed as `docs/review/sizing_extracted.tsv` and
`docs/review/sizing_extracted.png` (C against the 11.2 V zap, each sizing's drawn point joined to
its bare one, the other tub model hollow, the 200 fF and 2 kV lines; the green corner where both
rows would be met is empty of drawn points):

![four-series sizings, extracted](review/sizing_extracted.png)

- **The wiring's share** (extracted minus schematic): 33.1-36.3 fF of C at ss (32.3-36.0 fF with
  `dsub_2kv`: the wiring's C hardly depends on the tub model), and 22-31 % of the 11.2 V zap (2164
  -> 1680 V on the 4x4): 1.43 ohm per string at the 1.29 A peak, and the backward string's
  extracted wiring, which makes the negative zap the worse one on three of the five sizings.
- **C per kV.** Drawn and extracted, a four-series stack costs 146-152 fF per kV of the zap that
  reaches 11.2 V with `ddnwpsub` tubs at their hot bound (119-129 fF/kV with `dsub_2kv`), against
  94-101 (78) fF/kV bare. At 2 kV that is 292-305 fF (238-257 fF); within 200 fF a four-series
  stack takes 1.31-1.37 kV (1.56-1.68 kV with `dsub_2kv`). **No four-series sizing meets cpad_2g4
  and hbm_peak together after extraction, with either tub model**: the rows need C per kV at or
  below 100 fF/kV, which the bare stacks only just reach, and the wiring (33-36 fF and 22-31 % of
  the zap) takes it away.
- **What would change it.** (1) A drawn wiring at or under 0.16 ohm and 4 fF per string
  (section h's budget with `ddnwpsub` tubs): the contacts alone are 0.24 ohm per string, and the
  strap and strip metal that carries 2 kV at 0.2 A/um^2 (issue 15) couples about 16 fF per
  string. (2) Less tub capacitance: section g's tub is 60 % sidewall against the p-well. A
  PWell:block ring around each tub (46/21; PWB.a/b/c 0.62 um) is the kit's own lever, its
  `ddnwpsub` gap parameter xd: on the schematic 4x4 at tt cpad_2g4 falls from 199.7 fF (xd = 0)
  to 171.2 fF (1 um) and 159.9 fF (2 um), 140.4 fF at ff (2 um). At ss (125 C) the kit's model
  has no solution for any xd > 0: the sidewall term's junction potential php is 0.20 / 0.15 V at
  27 C for xd = 1 / 2 um (diodes.lib:300, its temperature law, tlevc = 0, takes it below zero
  before 125 C), so the row cannot be judged at its hot corner with the kit's files, and a
  patched copy is not allowed. (3) Diodes without a tub: SOI, the thesis's process, not this one.
- **The attempts** (the three spec/open.tsv counts for the 4x4's rows): (1) the 4x4 (8x23.12)
  with issue 15's wiring: cpad_2g4 232.6 / 250.9 / 219.4 fF at tt / ss / ff (ss the hot bound),
  hbm_peak 12.37 / 12.09 / 12.53 V (tubs without breakdown; 11.96 / 11.65 / 12.17 V with the kit's
  `dsub_2kv_mod`); (2) the same generator at 8x24, 9x24, 10x25 and 12x24 (table); (3) the
  PWell:block tub at xd = 1 and 2 um (above). Before them: the generator before issue 15 at
  8x23.12, 8x24 and 9x24 (section h: 11.87-11.89 V, 192.7-220.5 fF with `dsub_2kv`).

**Decision: the 4x4 stays 8 fingers x 23.12 um per diode, four in series each way.** Under issue
43's rule no sizing here meets every row even on the schematic view: the 4x4's schematic misses
cpad_2g4 at ss by 8.9 % (217.8 fF, the hot bound) and hd2_hd3 at ff by 1.97 dB (28.03 dB,
`ddnwpsub`'s bound), and every larger sizing has more C. After extraction its worst shortfalls are
still among the smallest, counted as a fraction of each limit: cpad_2g4 by 25 % (250.9 fF at ss)
and hbm_peak by 12 % (12.53 V at ff), where 8x24 misses by 29 % / 9 %, 9x24 by 41 % / 3 %, 10x25
meets hbm_peak (10.79 V) and misses cpad_2g4 by 57 %. hd2_hd3 was not run on the other sizings. It is
also the thesis's size, so the comparison with the SOI figures stays one to one. The rows it
misses stay on spec/open.tsv with the analysis above and the three attempts, each with its best
figure. The 3x3 on RF4 stays as the lower-swing candidate; with `ddnwpsub` tubs its extracted
cpad_2g4 fails too, while its hbm_peak keeps 0.7-1.0 V of margin and its hd2_hd3 15 dB, so it can
shrink: that re-size is open (spec/open.tsv, row.s3x3.cpad_2g4).

**The 3x3 with a PWell:block gap (issue 44, first figures; not adopted).** With the gap drawn
(`pwb_gap`, docs/layout.md) the 3x3's tubs lose most of their sidewall against the p-well. Each
candidate signed off (`tclsh stackpad signoff FILE -benches ""`: the kit's full deck and Magic's
at zero, both LVS tools, guard ring, extraction) and measured with the short benches, `tclsh
stackpad bench stack_sp|stack_hbm|stack_harm|stack_leak FILE -corners "tt ss ff" -view
schematic|extracted` on the working tree after 94f3cae (the files are in tests/cases/gap/);
cpad_2g4 and rl_5g at ss are the hot bound (with a gap the kit's `ddnwpsub` has none there),
hbm_peak the tubs without breakdown:

| 3x3, gap 2 um | view | cpad_2g4 tt / ss / ff (fF) | rl_5g ss (dB) | hbm_peak tt / ss / ff (V) | hd2_hd3 tt / ff (dB) |
|---|---|---|---|---|---|
| 8 x 20 um (s3g2p0) | schematic | 159.4 / 174.8 / 141.5 | 17.33 | 8.66 / 8.46 / 8.78 | - |
| 8 x 20 um (s3g2p0) | extracted | 196.8 / **212.3** / 178.8 | 15.69 | 10.44 / 10.24 / 10.56 | - |
| 8 x 18 um (s3_8x18) | extracted | 182.1 / 196.1 / 165.4 | 16.36 | 11.07 / 10.87 / 11.19 | - |
| 8 x 18.25 um (s3_8x18p25) | schematic | 146.6 / 160.8 / 129.8 | 18.05 | 9.20 / 9.00 / 9.32 | 49.80 / 48.70 |
| 8 x 18.25 um (s3_8x18p25) | extracted | 183.9 / 198.1 / 167.0 | 16.28 | 10.98 / 10.78 / 11.10 | 49.16 / 48.24 |

Without a gap the 3x3 (8 x 20 um) extracts to 245.1 fF at ss; a 2 um gap takes 33 fF off. At the
largest gap the extracted rows meet cpad_2g4 and hbm_peak together only in a window of finger
width of about 0.5 um (8 x 18.0..18.5 um: about 8.1 fF and 0.32 V per um of finger). At 8 x 18.25
um every row measured passes on both views, with margins of 1 % (1.9 fF at ss) and 0.9 % (0.10 V
at ff); leak_27 and leak_125 as the 3x3's (1.6 nA at 125 C). **Not adopted**: hd2_hd3 at ss (125
C) cannot be judged with a gap (spec/open.tsv, part.gap.hot.harm: the kit's `ddnwpsub` has no
capacitance there, and no bound of the harmonic margin without it is built), and margins of 1 %
leave nothing for the tub's capacitance on silicon.

**The 4x4 with a PWell:block gap (issue 44, the fourth attempt).** Same commands, files
tests/cases/gap/s4g_8x23p12.stack and s4g_8x20.stack (four in series, 2 um gap):

| 4x4, gap 2 um | view | cpad_2g4 tt / ss / ff (fF) | rl_5g ss (dB) | hbm_peak tt / ss / ff (V) |
|---|---|---|---|---|
| 8 x 23.12 um | schematic | 159.9 / 174.2 / 140.4 | 17.36 | 10.50 / 10.22 / 10.67 |
| 8 x 23.12 um | extracted | 195.1 / **209.7** / 175.5 | 15.79 | 12.45 / 12.17 / **12.61** |
| 8 x 20 um | schematic | 140.4 / 153.0 / 122.7 | 18.48 | 11.52 / 11.25 / 11.68 |
| 8 x 20 um | extracted | 174.1 / 186.8 / 156.3 | 16.77 | 13.60 / 13.33 / 13.76 |

The gap takes 41 fF off the 4x4's extracted cpad_2g4 at ss (250.9 -> 209.7 fF), but not enough, and
the peak is the wiring's (12.61 V against 10.67 V on the schematic): no four-series sizing meets both
rows after extraction with the gap either; the 8 x 23.12 um stays (four attempts on spec/open.tsv,
part.s4x4.gap). hd2_hd3 with `ddnwpsub` does not run on it: with any gap the area element's ngspice
charge step is upward (section g) and the transient stops once the pad-end tub is forward biased past
0.07 V (part.gap.hot.harm). Which measurement on silicon would settle the 4x4: the diode's series
resistance at the stack's 0.30 um p+/n+ spacing (it and the wiring set the peak), the tub's
capacitance against temperature and gap (the hot bound puts the schematic 4x4's cpad_2g4 at ss 9 % above the kit's
own figure), and the
tub's breakdown (the peak's bound assumes none).

Margins of every row of the 4x4 (8x23.12), short form, both views (`tclsh stackpad measure -form
short` on the working tree after 7df8dba, the figures `make test`'s measure gives; margin = distance to the
limit, negative where it fails; each row by issue 43's rule, the other tub model's figure in the
run folders' `tub_variant.tsv`, `tub_harm.csv` and stack_hbm's `report.txt`):

| row | view | tt 27 C | ss 125 C | ff -40 C | limit | worst margin |
|---|---|---|---|---|---|---|
| cpad_2g4 (ddnwpsub; hot bound at ss) | schematic | 199.71 fF | 217.77 fF | 186.41 fF | <= 200 fF | -17.77 fF at ss |
| cpad_2g4 (ddnwpsub; hot bound at ss) | extracted | 232.63 fF | 250.86 fF | 219.38 fF | <= 200 fF | -50.86 fF at ss |
| rl_5g | schematic | 16.20 dB | 15.47 dB | 16.79 dB | >= 15 dB | 0.47 dB at ss |
| rl_5g | extracted | 14.92 dB | 14.29 dB | 15.41 dB | >= 15 dB | -0.71 dB at ss |
| hbm_peak (tubs without breakdown) | schematic | 10.50 V | 10.22 V | 10.67 V | <= 11.2 V | 0.53 V at ff |
| hbm_peak (tubs without breakdown) | extracted | 12.37 V | 12.09 V | 12.53 V | <= 11.2 V | -1.33 V at ff |
| hd2_hd3 (ddnwpsub bound) | schematic | 30.94 dB | 38.85 dB | 28.03 dB | >= 30 dB | -1.97 dB at ff |
| hd2_hd3 (ddnwpsub bound) | extracted | 30.35 dB | 37.84 dB | 27.32 dB | >= 30 dB | -2.68 dB at ff |
| leak_27 | schematic / extracted | 0.043 / 0.021 pA | same | same | <= 1 nA | 1.0 nA |
| leak_125 | schematic / extracted | 2.50 nA | 2.50 nA | 2.50 nA | <= 50 nA | 47.5 nA |

(The leakage benches run each corner's devices at the row's temperature; the kit's diode
corners do not move these diodes, so the three corners agree. The hbm_peak zap voltages at 11.2 V
and 9.3 V per corner are in the datasheet, docs/datasheet/s4x4.md.)

**The planted fault** (issue 30; tests/layout_stack.test `layout-fault-short`): diode F1_2 shorted
by a Metal3 bar. Both LVS tools fail and `::sp::layout::diode_census` names it in each from the
tool's own layout netlist and the generator's diode boxes: netgen's side (Magic's .ext) finds its
eight fingers with anode and cathode on one net, the kit's side (.lvsdb) finds no device in its
box (the deck drops a device whose terminals are one net; its matcher, resolving the two strings'
symmetry, named B1_4 instead). Extracted with the short: hd2_hd3 4.12 / 6.30 / 2.43 dB and
rl_5g 14.09 / 14.06 / 14.58 dB at tt / ss / ff, both breaking at every corner where the intact 4x4
passes them (hd2_hd3) or passes at ff (rl_5g); cpad_2g4 256.8 / 257.9 / 242.0 fF, 24-26 fF above
the intact stack's, which already fails (above). These figures are of the run written down with
commit 9b5d36f; the short is now an edit script on a copy of the drawn cell
(tests/faults/layout_short.tcl, issue 21 item 3) and the test checks that the rows break, not
these figures, which have moved since (a run of the test on 8163db4 read cpad_2g4 277.7 fF and
rl_5g 13.44 dB at ss).

## Left open (known, not modelled)

- **The vertical PNP** p+/n-well/p-sub (kit `pnpMPA`, bf = 1.1, fitted on 2 um^2 devices at
  low current) turns part of a forward-biased diode's current into substrate current
  (Darlington effect of diode strings). It lowers the voltage of the later diodes of a
  conducting string and raises the pad-to-substrate current under HBM/TLP. The `esd` view does
  not include it; the TLP measurement on the tile will show it (substrate current at the
  guard ring).
- Diodes have no process corners or statistics in the kit: their extremes are temperature
  and the deterministic width-asymmetry sweep (issue 3).

## Findings after the blocks were built (open, carried in the issues)

- **Extracted 4x4 misses hbm_peak** (issue 5, `docs/layout.md`, "hbm_peak fails after
  extraction"): the pad reaches 11.70 / 11.40 / 11.89 V (tt / ss / ff) against 11.2 V, while
  cpad_2g4 after extraction is 177 / 193 / 165 fF against 200 fF. The drawn wiring costs
  about 2.4 ohm (3.1 V at 1.27 A; mostly the strap-finger crossings' vias and the Metal1 run
  to them, then the contacts), but with SUB floating the pad-end tub's breakdown into the
  substrate (bv = 10 V in the tub model) and the far tub's forward bias clamp the pad near
  11.7-11.9 V and hide most of it: the chain alone reaches 13.7 V at ff. The wiring would
  have to lose 80-85 % of its resistance; the best wiring tried brings the chain alone to
  11.86 V with cpad_2g4 at ss 30 fF over its limit; a smaller tub buys only 2.3 fF. With 4
  series diodes of 8 x 23.12 um there is no room for both rows: the stack sizing (issue 3)
  or the owner of the hbm_peak limit must decide. These rows are on `spec/open.tsv`, the one
  list of unmet figures that CI prints and holds against the report; the limit is not moved.
- **The mux loads the RF pads** (issue 7, `docs/mux-review.md`): the Kelvin node is the stack's
  top node, and each off slice adds about 131 fF at 2.4 GHz and its junction diodes to VDD/VSS
  there. A series resistor of about 10 kohm in each sense line at the stack decouples it
  (0.14 mV Kelvin error at 125 C); not drawn yet.
- **mux_off fails at ff** (pMOS GIDL, 813 pA at 27 C): no transmission-gate sizing meets it
  together with mux_ron <= 50 ohm at ss 125 C; the rows are on `spec/open.tsv` (issue 19).
- The first mux and clamp figures of section c were the first sizing; the blocks' own reviews
  (`docs/mux-review.md`, `docs/clamp-review.md`) hold the final sizes and figures.
