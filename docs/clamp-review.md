# Rail clamp and protected DC pad (issue 4)

Hand sizing first, then the ngspice figures of the benches beside them. Linked from
`docs/design-review.md`. Everything here is the schematic view (`clamp/clamp.spice`,
`clamp/dcpad.spice`); the layout and its extracted view are another issue.

Files: `clamp/clamp.spice` (subckt `clamp VDD VSS`), `clamp/dcpad.spice` (subckt
`dcpad PAD VDD VSS`), `models/padcell.lib` (the pad diodes' two simulation views),
`clamp/bench/*.tcl` (benches `clamp_hbm`, `clamp_tlp`, `clamp_ftrig`, `clamp_leak`,
`clamp_mc`), `post/clamp_plot.py` (PNGs), `tests/clamp_*.test`.

Corners (lib/corners.tcl): tt = mos_tt/res_typ/cap_typ 27 C, ss = mos_ss/res_wcs/cap_wcs
125 C, ff = mos_ff/res_bcs/cap_bcs -40 C. The diodes have no process corner (dio_tt).

## 1. Circuit

```
VDD ─┬──[XR1..XR16: rhigh 0.5 x 20 um, 1.04 MΩ]──┬─ X ──[XC1: cap_cmim 18.5 x 18.5 um, 0.52 pF]── VSS
     │                                            │
     ├─ XMP1 (hv pmos 3/0.675 (first 2/0.45, see notes), gate X) ── N1 ──[XRN1..4: rhigh 0.5 x 42 um, 0.54 MΩ]── VSS
     ├─ inv2: XMP2 4/0.45, XMN2 10/0.45   N1 → N2
     ├─ inv3: XMP3 50/0.45 (5 fingers), XMN3 10/0.45 (2 fingers)   N2 → G ──[XRG: rhigh 0.5 x 34 um, 110 kΩ]── VSS
     └─ XMB: hv nmos 2000/0.45, 100 fingers of 20 um, drain VDD, gate G, source/body VSS
```

- **Event**: VDD rises fast; X lags (tau = RC); XMP1 sees VSG = VDD - X and pulls N1 up
  against its resistor load; N2 goes low; G follows VDD; XMB shunts VDD to VSS.
- **Steady state**: X = VDD, XMP1 off, N1 = 0 (resistor), N2 = VDD, G = 0: XMB off.
- **Detector with an absolute threshold.** The first draft used a CMOS inverter on X (trip at
  about VDD/2). At ss/125 C it fired on the 10 us ramp: while VDD was 0.6-0.8 V the RC lag
  (0.4 V) was more than half the supply, and the clamp drew 12.9 mA. A PMOS sensing VDD - X
  with a resistor load trips when the lag exceeds about |Vtp| (~0.6 V), whatever VDD is. This is
  the false-triggering problem of "High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies", section 3.3 (dynamic trigger circuits, "slew rate
  detection"), solved at the detector rather than by a static (Zener) trigger, which 3.3 V
  devices do not offer.
- **XRG** holds G low while VDD is below the inverters' threshold during power-up. Without it G
  floated to 0.18 V through XMB's Cgd and its later discharge drew a 2.3 uA spike on the 10 us
  ramp.
- Time-out ("High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies", section 3.3): the clamp turns itself off once X has charged to within V_on of
  VDD, so a fast power-up or a supply step cannot hold it on.
- All devices are kit devices as Magic extracts them (sg13_hv_nmos/pmos w l ng, rhigh w l,
  cap_cmim w l); `::sp::clamp::lint` (the clamp's call of `::sp::netlist::lint`, the lint of
  every signed-off netlist) checks this before every bench and layout flow and is tested with six
  planted bad netlists (`tests/cases/clamp/`) and, on a copy of the tree, an ideal resistor in
  `clamp/clamp.spice` (`tests/lint.test`). rhigh bodies are on p-sub (bn = VSS).
  The trigger resistor is sixteen equal devices so the layout draws the same sixteen.

## 2. Protected DC pad cell (dual diode)

`dcpad PAD VDD VSS`: p+/n-well diode pad -> VDD (10 stripes 25 x 1.26 um = 315 um^2 p+,
one n-well tub 23.8 x 27.24 um from `lib/geometry.tcl`) and n+/p-sub diode VSS -> pad (ONE
stripe 200 x 1.26 um = 252 um^2 n+).

**Simulation views** (`models/padcell.lib`, same scheme as `models/stackpad.lib`):

| use | p+/n-well (`spd_dvdd`) | n+/p-sub (`spd_dvss`) |
|---|---|---|
| conduction, HBM/TLP (`esd`) | `diodevdd_mod` area = nf w l, plus `dsub_2kv_mod` for the tub (area, perimeter) | `diodevss_mod` area = nf w l |
| leakage (`leak`) | `dpantenna` w l m = nf, plus `ddnwpsub` for the tub | `dantenna` w l m = nf |

The kit ESD models are fitted on 1.26 um stripes (diodevdd_2kv / diodevss_2kv, 35 um^2);
they scale is, rs, ikf and cj0 by area, so the stripes keep l = 1.26 um.

**Why one n+ stripe.** The reverse-fitted `dantenna` carries a soft-breakdown term per corner
(`dcorner`, area = 4 corners per device, ibv 0.35 uA, nbv 48.9): at 3.3 V and 27 C it gives
0.47 nA per device whatever the device size (ngspice: w = 25 um m = 10 -> 4.73 nA; w = 250 um
m = 1 -> 0.47 nA; w = 27.8 um m = 1 -> 0.47 nA). Ten fingers would leak 4.7 nA against
leak_27's 1 nA per pad; one stripe leaks 0.47 nA. The layout draws it as one straight stripe
(docs/layout.md, "Protected DC pad cell"): Magic gives a diode the w and l of its bounding
box, so a ring round the pad would extract as 51 x 51 um and fail LVS. Whether silicon has this corner leakage is for the tile to measure.

**The pad's own leakage rows (issue 50; `dcpad_leak`, `clamp/bench/dcleak.tcl`).** leak_27 and
leak_125 of block `dcpad`, pad = VDD = 3.3 V, at the corner's sections, schematic view
(`clamp/dcpad.spice`) and extracted view (`dcpad.ext.spice` of `stackpad dcpad_layout`), the
`leak` views above. At pad = VDD the n+/p-sub diode is reverse biased by 3.3 V and the p+/n-well
diode sits at 0 V: the pad current is the n+ stripe's, **0.473 nA at 27 C and 2.55 nA at 125 C at
tt, ss and ff on both views** (the kit's diode corners do not move these diodes; `tclsh stackpad
bench dcpad_leak tests/cases/stacks/s4x4.stack -corners "tt ss ff" [-view extracted]`, working tree
after 477c3d8), within 0.1 % of the lone `dantenna` stripe and the p+ stripes at 0 V
(tests/dcpad_leak.test); the tub's 0.77 nA at 125 C flows from VDD, not the pad. No row of the
pad depends on device matching (the diodes have no mismatch model and the clamp is not in this
path), so there is no Monte Carlo of these rows; the pad's HBM rows over the clamp's mismatch are
section 5's. As the shared Kelvin sense pad on the tile the pad also carries its 8 off mux slices:
with their stack sides at 3.3 V they add nothing measurable, with 3.3 V across each (stack sides at
0 V) the pad draws 0.65 / 0.51 / 1.31 nA at 27 C and 92.5 / 31.8 / 289.8 nA at 125 C at tt / ss /
ff, over the rows' limits at ff (27 C) and at tt and ff (125 C): spec/open.tsv, part.dcpad.sense
(the slices' off-leakage, docs/mux-review.md).

**What the pad's HBM peak is (issue 50 item 3).** `clamp_hbm` puts a bus of 0.2 ohm in each
rail between the pad and the clamp (`RBUS`): a wire estimate of the tile's rails until the tile
is drawn, kept (it adds 0.09-0.10 V to the peak: without it the figure would rest on wiring that
cannot be zero) and stated in the row's condition as the DC pad's datasheet prints it. The
extracted view now zaps the pad's own extracted netlist (`dcpad.ext.spice`) with the extracted
clamp (before, the pad's diodes were the schematic's on both views). The +2 kV peak on the
schematic view is a turn-on overshoot: 0.21 ns into the zap, when the zap current is 0.24 A and
the trigger is still turning on; at the zap current's peak (1.29 A, 5.15 ns) the pad sits lower,
6.29 / 6.87 / 5.95 V at tt / ss / ff. On the extracted view the pad cell's own wiring (its DC
drop at 1.33 A is 0.40 V above the schematic's, `dcpad_layout`'s extracted_dc line) lifts the
pad at full current, so at tt and ff the peak comes at the zap current's peak (7.29 / 6.88 V)
and at ss it is still the overshoot (7.91 V). The DC pad's datasheet `docs/datasheet/dcpad.md`
gives both peaks per view and corner and the waveform with both marked (its run named there).
The pad against VDD and VDD against VSS are not zapped (issue 17, spec/open.tsv part.zaps).

**The DC pad's datasheet (issue 50 item 4).** `tclsh stackpad dcpad_datasheet [-commit 1]`
(post/dcpad_datasheet.py): the cell (pins in port order, devices, drawn size 204.5 x 91.2 um,
the layout sign-off's lines), every row (hbm_peak, leak_27, leak_125) at tt, ss and ff on both
views with its margin and the clamp Monte Carlo's worst sample, what the HBM peak is with the
waveforms, the leakage with the sense pad's mux slices, the Monte Carlo's spread; `make` writes
it into the build folder, tests/measure.test checks it on CI's own run and holds the committed
one within 1 % of that run.

## 3. Hand sizing

### 3.1 HBM current
2 kV / 1500 ohm = 1.33 A. This section was sized with a 7.5 uH series inductor (L/R = 5 ns,
peak 1.18 A hand, 1.217 A at 17.7 ns simulated). Since issue 14 every HBM bench uses the one
network of lib/hbm.tcl (1.6 uH, 1 pF stray, L/R = 1.07 ns: inside JS-001's short-circuit
window, faster than its 500 ohm rise window allows, a bound, not a tester; issue 43): 1.296 A
peak into a short; the table below keeps the 7.5 uH figures of the sizing, the bench's
figures with the one network are in its report (docs/design-review.md d).

### 3.2 Pad-voltage budget (positive zap pad -> VSS, limit hbm_peak 11.2 V)

| term | hand (at 1.33 A) | simulated (at the 1.217 A peak) |
|---|---|---|
| p+/n-well diode, 315 um^2 | n Vt ln(I/(Is A)) + I rs/A = 1.04 x 25.9 mV x ln(1.33 / 1.55e-16) + 1.33 x 289.6/315 = 0.99 + 1.22 = **2.21 V** (ikf x A = 3.15 A: no high injection) | 2.23 V (DC, kit model, 1.33 A) |
| bus metal 2 x 0.2 ohm (wire estimate: Metal1-5, 20 um x 200 um) | 0.53 V | in the bench |
| clamp, XMB at VGS = VDS | 2000 um x 0.65 mA/um (hv nmos at VGS = VDS = 3.7 V, tt, from a 20 um device) = 1.31 A -> **3.7 V** | VDD at the clamp 3.72 V (tt), 4.36 V (ss 125 C), 3.32 V (ff -40 C) |
| **pad** | **6.46 V** | **6.08 V tt, 6.59 V ss, 5.72 V ff** |

Negative zap (VSS -> n+/p-sub -> pad): hand 1.03 x 25.9 mV x ln(1.33 / 2.27e-16) + 1.33 x
200/252 = 1.0 + 1.06 = 2.1 V (plus high injection: ikf x A = 44 mA); simulated -2.02 V tt,
-1.96 V ss, -2.06 V ff. The worst polarity is the positive one at every corner.

### 3.3 Big-FET width
The budget leaves 11.2 - 2.2 - 0.5 = 8.5 V for the clamp, but the clamp should stay far below
it: the hv nmos drain junction avalanches at about 10 V in the model (juncap vbr = 10 V), a real
FET snaps back (parasitic NPN, not modelled; "High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies", section 3.1: the SOA boundary is the failure
point), and XMB's own gate sees VDD. Target VDS <= ~4 V at tt for 1.33 A: W = 1.33 A /
0.65 mA/um = 2050 um -> **W = 2000 um, L = 0.45 um (minimum hv), 100 fingers of 20 um**. At
ss/125 C the same FET needs 4.4 V (0.51 mA/um).

### 3.4 Trigger time constant
- R = 16 x 1360 ohm/sq x 20 um / 0.42 um (W_eff = 0.5 - 2 x 0.04 um: the subckt's and the
  model's narrowing) = 16 x 64.8 kohm = **1.04 MOhm**; C = 1.5 fF/um^2 x 342 um^2 + 40 aF/um x
  74 um = **0.516 pF**; **tau = 0.535 us** (tt; ss: R x 0.99, C x 1.10 -> 0.59 us with res_wcs/cap_wcs at
  125 C; ff: R x 0.87, C x 0.90 -> 0.42 us; ngspice values of one segment and of the MIM).
- V_on, the lag at which the detector holds the clamp on, ~0.6 V (|Vtp|; fitted below).
- **Against HBM**: the clamp must conduct for >= 3 x 150 ns = 450 ns (95 % of the charge). With
  the rail held at V the time-out is tau ln(V/V_on) = 0.535 x ln(3.7/0.6) = **0.97 us** hand.
  Simulated on-time (last fall of the gate through 1 V): 0.64 us tt, 0.64 us ss, 0.57 us ff,
  i.e. **3.8-4.3 x the HBM decay**; it is shorter than the time-out because the gate comes down as the zap current
  ends (the clamp is a follower of the demand once the current falls).
- **Against slow ramps** (lag = tau x dV/dt): 1 ms ramp 1.8 mV, 10 us ramp **0.18 V**, both
  far below V_on: no trigger. The ramp that triggers, hand: tau x 3.3 V / t_r = 0.6 V ->
  t_r = 2.9 us; simulated threshold between 2 and 3 us at tt and ss, below 2 us at ff. The
  10 us spec ramp has a factor ~3.5 in slope.
- **Fast power-up (100 ns)**: lag -> 3.3 V, the clamp fires by design and times out after
  tau ln(3.3/V_on) = 0.91 us hand; simulated 0.92 us tt (which is how V_on = 0.59 V was
  fitted), 1.02 us ss, 0.75 us ff.
- Why not tau ~1 us (first choice, 1.1 us): the 10 us ramp then sat at a factor 1.5 from the
  trigger at ss (threshold 6-7 us). Why not shorter: tau = 54 ns is the planted fault (section 7).

### 3.5 Inverter sizing
- XMP1 2/0.45 (now 3/0.675, same W/L) with 0.54 MOhm: N1 crosses inv2's threshold (~1.8 V at 3.7 V) at I = 3.3 uA, i.e.
  near XMP1's threshold; on a 10 us ramp (lag 0.18 V) XMP1 passes pA and N1 stays at mV.
- inv3 drives XMB's gate: C_G = 2000 x 0.45 um^2 x 4.65 fF/um^2 (7.43 nm) = 4.2 pF plus
  overlaps, ~5 pF. XMP3 50 um at VSG = 3.7 V gives 50 x 0.25 mA/um = 12.7 mA: 5 pF x 3.7 V /
  12.7 mA = 1.5 ns, well inside the 17 ns rise of the zap. XMN3 10 um holds G low against
  XMB's Cgd (0.6 pF) on supply steps: 1 V in 10 ns -> 60 uA, a few mV on G.
- inv2: XMN2 10 um turns XMP3 on (load ~0.2 pF) in well under a nanosecond; XMP2 4 um.
- XRG 110 kOhm: power-up coupling 0.6 pF x 0.33 V/us x 110 kOhm = 22 mV hand, **19 mV** simulated
  (gate peak on the 10 us ramp); in an ESD event it costs XMP3 3.7 V / 110 kOhm = 34 uA.

### 3.6 Displacement current on a ramp, leakage
- Ramp current = C_VDD x dV/dt: C_RC 0.52 pF + XMB drain junction and Cgd 0.71 pF (ac, at
  1.65 V) + wells ~0.1 pF = 1.33 pF; 10 us ramp: **0.44 uA hand, 0.51 uA tt, 0.51 uA ss,
  0.58 uA ff** simulated; 1 ms ramp: 4.4 nA hand, 4.9 nA tt. The big FET's channel carries
  0.15 nA (tt) on either ramp: no false trigger; the figure is displacement.
- Leakage at 3.3 V: 2000 um x 0.084 pA/um (design review c) = **0.17 nA hand, 0.164 nA** tt
  27 C simulated.

### 3.7 Area (estimate for the layout issue)
XMB 100 fingers x 20 um: ~0.8 um per finger -> 81 x 22 um, with ESD drain spacing and a guard
ring ~110 x 30 um = 3300 um^2. Resistors: 21 rhigh stripes (16 + 4 + 1) of 0.5 um at ~1.5 um
pitch, 20-42 um long: ~35 x 45 um = 1600 um^2. MIM 18.5 x 18.5 um = 340 um^2 (between Metal5
and TopMetal1, can sit over XMB). Inverters ~200 um^2. **~5100 um^2 (about 75 x 70 um).**
Pad cell: the tub 23.8 x 27.2 um = 650 um^2 plus a 200 um n+ stripe (drawn: 204.5 x 91.2 um
with a 66 um pad, docs/layout.md).

## 4. Results (schematic, short and long forms agree within 0.1 %)

The table is the run of issue 4 (commit 9149a6e), whose HBM benches had a 7.5 uH series
inductor (section 3.1), before issue 14 gave every bench the one network of the spec row; the DC
pad's figures with that network, on both views, are in `docs/datasheet/dcpad.md`.

| figure | tt 27 C | ss 125 C | ff -40 C | limit |
|---|---|---|---|---|
| **hbm_peak** protected DC pad, worst polarity | **6.08 V** | **6.59 V** | **5.72 V** | 11.2 V |
| negative zap | -2.02 V | -1.96 V | -2.06 V | |
| clamp on-time / HBM decay (+2 kV) | 4.25 | 4.26 | 3.78 | |
| RF pad (4x4 stack, RET on VDD) through the clamp | 10.80 V | 10.66 V | 10.89 V | reported |
| **clamp_ftrig** = worst peak of 1 ms and 10 us ramps | **0.51 uA** | **0.51 uA** | **0.58 uA** | 10 uA |
| 1 ms ramp: peak / settled | 4.9 nA / 0.16 nA | 18 nA / 14 nA | 4.8 nA / 0.05 nA | |
| 10 us ramp: channel current, gate peak | 0.15 nA, 19 mV | 12.7 nA (leakage), 19 mV | 4 pA, 18 mV | |
| 100 ns power-up: peak (ideal source), on-time, charge | 1.11 A, 0.92 us, 0.95 uC | 0.86 A, 1.02 us, 0.81 uC | 1.36 A, 0.75 us, 0.92 uC | |
| +0.3 V step in 10 ns | 20 uA (displacement), G 2 mV | 20 uA | 20 uA | |
| 1 V dip for 1 us, back in 10 ns | 1.9 mA, G 0.5 V, 54 pC | 0.58 mA, G 0.1 V | **fires: 1.36 A, 135 nC** | |
| **clamp_leak** 3.3 V, 27 C | **0.164 nA** | **0.026 nA** | **1.16 nA** | 30 nA |
| clamp leakage -40 / 85 / 125 C | 0.002 / 6.6 / 54 nA | 0.0002 / 1.4 / 14 nA | 0.05 / 32 / 222 nA | |
| dcpad at 3.3 V (VDD 3.3 V): -40 / 27 / 85 / 125 C | 0.066 / 0.47 / 1.43 / 2.55 nA (all corners: diodes have no corner) | | | leak_27 1 nA, leak_125 50 nA (per pad) |
| TLP (100 ns, 70-90 ns average): V at 1.29 A / 2.29 A | 3.58 V / 5.40 V | 4.19 V / 6.15 V | 3.20 V / 4.81 V | |
| TLP R_on (0.29 -> 2.29 A) | 1.86 ohm | 2.12 ohm | 1.65 ohm | |

Notes.
- The layout (issue 5, docs/layout.md) changed MP1 from 2 x 0.45 um to 3 x 0.675 um (same
  W/L): X carries the MIM plate and failed the antenna rule Ant.b with the smaller gate. The
  figures in the table moved by less than 0.1 % (hbm_peak 6.086 / 6.593 / 5.725 V,
  clamp_ftrig 0.51 / 0.51 / 0.58 uA, clamp_leak 0.164 / 0.026 / 1.159 nA at tt / ss / ff).
- The RF pad through the clamp stays at 10.8 V although the stack alone gives 10.1 V and the
  clamp adds 3.6 V: the peak clamp current is only 0.77 A. The rest (~0.45 A) leaves through
  the stack tubs' n-well/p-sub junctions, whose model (`dsub_2kv_mod`, bv = 10 V) breaks down
  at 10 V. That number rests on a fitted breakdown of a 2 kV kit diode's tub; it is reported,
  not a spec row, and it is not a margin anyone should design on.
- During the zap the clamp follows the demand: VDD and G fall together as the current decays
  (plot `hbm_dp.png`). In the tail (0.3-1.3 us, zap current below ~50 mA) it relaxes: the
  floating rail charges until the lag VDD - X exceeds V_on, the clamp fires and pulls the rail
  down again; VDD spikes to ~3 V and the pad to 3.9 V (tt) with a period of ~60 ns, far below
  the peak. It looks the same with gear and with trapezoidal integration (0.1 ns steps), so it
  is taken to be the circuit, not the solver. A feedback device holding X low while G is high would turn it
  into one clean discharge (and lengthen the on-time); left as is. Afterwards the unpowered rail
  stays at 1.2 V (tt), 1.4 V (ss, ff): nothing discharges it below the clamp's threshold but
  leakage.
- The 1 V, 10 ns supply return after a dip fires the clamp at ff (-40 C) and half-opens it at
  tt: this is an ESD-like edge (100 V/us) and an RC clamp is meant to react to it; it times
  out. With tau = 1.1 us (first choice) it did not fire (X had not followed the dip as far).
  A supply with such edges needs a series resistance or a slower regulator.
- PNGs (long form, titles carry corner and temperature): `build/clamp/hbm_schematic_<c>/hbm_dp.png`,
  `build/clamp/tlp_schematic_<c>/tlp_iv.png`, `build/clamp/ftrig_schematic_<c>/{r10u,r100n,glitch}.png`.

## 5. Monte Carlo: the kit's process statistics and its mismatch (issues 4, 24)

Two kinds of the kit's Monte Carlo sections (`::sp::corners::mc_sections`): its global process
statistics (`mos_tt_stat` / `res_typ_stat` / `cap_typ_stat`: hv MOS, rhigh sheet 8.3 % sigma, MIM
area 3.3 %; the kit has them at tt only) and its device mismatch (`mos_<c>_mismatch`,
`res_<r>_mismatch`, `cap_<c>_mismatch`: per device, threshold, mobility, W and L of the hv MOS, the
resistors' sheet and width, the MIM area; at every corner). The kit has no section with both, so
tt runs the two apart and ss (125 C) and ff (-40 C) run the mismatch. Per sample: the +2 kV and
the -2 kV HBM on the protected DC pad (peak |V(pad)|, the clamp's on-time of the positive zap), the
10 us and the 1 ms supply ramps (peak clamp current); two decks per kind (zaps, ramps), each clamp
instance its own mismatch draw (`clamp/bench/mc.tcl`). Fixed seeds: stat 4242, mismatch 4343 /
4444 / 4545 at tt / ss / ff. Every sample is judged against hbm_peak <= 11.2 V and clamp_ftrig
<= 10 uA (`mc_yield.tsv`; the bound: every sample); the yield's one-sided 95 % lower bound
(Clopper-Pearson) beside it.

Long form, 40 samples per kind (`STACKPAD_JOBS=3 tclsh stackpad bench clamp_mc
tests/cases/stacks/s4x4.stack -corners tt|ss|ff -form long`, the code committed as 018a7e6, run just before that commit,
2026-12-18), mean / sigma / min / max:

| corner, kind | hbm_peak, DC pad +-2 kV (V) | on-time (us) | clamp current, 10 us ramp (uA) | 1 ms ramp (uA) | yield (95 % lower bound) |
|---|---|---|---|---|---|
| tt 27 C, global statistics | 6.668 / 0.036 / 6.583 / 6.751 | 0.695 / 0.048 / 0.619 / 0.809 | 0.521 / 0.022 / 0.491 / 0.578 | 0.00497 / 0.00007 / 0.00483 / 0.00512 | 80 of 80 with the mismatch (96.3 %) |
| tt 27 C, mismatch | 6.667 / 0.024 / 6.597 / 6.712 | 0.703 / 0.023 / 0.664 / 0.750 | 0.511 / 0.004 / 0.502 / 0.519 | 0.00495 / 0.000002 / 0.00494 / 0.00495 | |
| ss 125 C, mismatch | 7.472 / 0.021 / 7.434 / 7.541 | 0.695 / 0.022 / 0.662 / 0.724 | 0.506 / 0.0004 / 0.505 / 0.508 | 0.0182 / 0.0004 / 0.0175 / 0.0192 | 40 of 40 (92.8 %) |
| ff -40 C, mismatch | 6.031 / 0.019 / 5.992 / 6.069 | 0.686 / 0.026 / 0.629 / 0.759 | 0.584 / 0.012 / 0.564 / 0.612 | 0.00482 / 0.000003 / 0.00481 / 0.00483 | 40 of 40 (92.8 %) |

Every sample passes both rows with wide margins: the worst hbm_peak 7.54 V (ss) against 11.2 V, the
worst clamp current 0.61 uA (ff, 10 us ramp) against 10 uA; the positive zap sets the peak (the
negative one stays near -2.1 V, the pad diode's forward drop). The mismatch moves the clamp less
than the global spread at tt (on-time sigma 23 against 48 ns; 10 us ramp current 4 against 22 nA):
the trigger's one tau and its inverters' thresholds are set by large devices, so local mismatch
averages out. The Monte Carlo's mean hbm_peak agrees with the deterministic bench (clamp_hbm,
schematic DC pad: 6.661 / 7.467 / 6.027 V at tt / ss / ff, `make test`'s measure) within 0.1 %
(tests/clamp_mc.test holds it at tt). The 1 ms ramp's current is displacement only (5-18 nA),
about 100x below the 10 us ramp's. Before issue 24 the Monte Carlo ran the global statistics at tt
only, the +2 kV zap and the 10 us ramp in one deck (hbm_peak 6.09-6.11 V then, about 0.55 V below
today's deterministic bench; the cause was not looked into); the figures above replace it.

The worst samples go to the results (`dcpad_mc`, `clamp_mc`, corners tt, ss, ff) and pass.

## 6. Benches and forms

| bench | short (CI) | long (`make`) |
|---|---|---|
| clamp_hbm | 1.2 us, 0.5 ns max step, one deck per zap | 3 us, 0.1 ns, PNG |
| clamp_tlp | 8 pulses 5..120 V | 30 pulses 4..120 V, PNG |
| clamp_ftrig | max step 1 us / 5 ns / 2.5 ns (1 ms / 10 us / 100 ns and glitch; 0.5 ns before issue 18) | 5x finer, PNGs |
| clamp_leak | -40, 27, 85, 125 C | same |
| clamp_mc | 8 samples per kind (tt: statistics and mismatch; ss, ff: mismatch) | 40 samples per kind |

`tclsh stackpad bench clamp_hbm tests/cases/stacks/s4x4.stack -corners "tt ss ff"` (the stack
file only names the RF pad's stack for the reported stack-pad zap; the other benches ignore it).
Reports (extra figures, no spec row) sit next to the decks:
`build/clamp/<bench>_<view>_<corner>/*_report.tsv`.

## 7. Planted fault: trigger resistor cut to a tenth

`tests/faults/clamp_rcut10.tcl` rewrites XR1..XR16 with l / 10 (tau 0.535 us -> ~55 ns) in a
copy of the source tree, `clamp_rcut100.tcl` with l / 100 (issue 45: the product carries no fault
switch). `tests/clamp_fault.test` runs both copies' clamp_hbm through the checker at tt, ss and ff.

| | tt | ss | ff |
|---|---|---|---|
| rcut10 hbm_peak | **11.47 V fail** | 11.08-11.14 V pass (0.06-0.12 V margin) | **11.70 V fail** |
| rcut100 hbm_peak | 12.06 V fail | 11.98 V fail | 12.07 V fail |

What the physics says: the pad peak of the healthy clamp comes at 18 ns, so a 55 ns tau still
catches it. But the clamp times out at ~0.3 us while the HBM capacitor still holds tens of
volts; the floating VDD rail then charges until XMB's drain junction avalanches (~10.5 V) and
the pad follows one diode higher, peaking at 0.64-0.84 us (time-out 0.24-0.33 us). So the
fault breaks hbm_peak at tt and ff and misses it narrowly at ss. **Two caveats**: (1) the
failing voltage is set by a model avalanche (juncap vbr 10 V), not by a fitted snapback; in
silicon the unprotected XMB would likely snap back and be damaged, which is the real failure;
(2) the bench has no rail capacitance (worst case): a tile decap of ~100 pF on VDD would
absorb the late charge (~50 nC after 200 ns -> 0.5 V) and hide this fault. The test requires
the checker to fail with at least one failing hbm_peak row (it fails at ff and tt today).

Numerics: in the avalanche regime the transient step collapsed ("timestep too small") with the
trapezoidal rule; the HBM decks use gear, abstol 1e-10, vntol 1e-5, one deck per zap, and
retry with a smaller max step (the report names the step used). Short and long forms then
agree within 0.06 V on the faulted runs and 0.002 V on the healthy ones.

## 8. Left open

- Extracted view and layout (the layout designer scripts it against `clamp/clamp.spice`;
  netgen compares the sixteen trigger segments, four load segments and XRG one by one).
- No SOA / snapback model of the hv nmos: the TLP I-V above 2 A and the faulted runs are
  model statements, not failure predictions ("High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies", section 3.1, makes the same point for SPICE).
- The VDD rail capacitance of the tile (decap, other blocks) is not in the HBM bench; it only
  helps the healthy clamp and it would mask the planted fault.
- The RF pad + clamp path relies on the tub breakdown model (section 4).
- ngspice here is built with OpenMP (libgomp). Under `taskset -c 0,1` on a loaded machine its
  threads spin and a 1 s deck can take minutes; `OMP_NUM_THREADS=1` costs nothing on these
  small decks (0.92 s either way) and removes it. lib/sim.tcl is shared: left to the lead.
