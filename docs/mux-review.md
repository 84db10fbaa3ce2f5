# Kelvin-sense mux and scan register: design review (issue 7)

Block review hanging off `docs/design-review.md`. Every figure is a hand figure first, then
the ngspice figure of the bench that makes it (`tclsh stackpad bench NAME
tests/cases/stacks/s4x4.stack -corners "tt ss ff" [-view extracted] [-form long]`; the
stack description is ignored by these benches). Kit models `cornerMOShv.lib` (tt 27 C,
ss 125 C, ff -40 C unless a temperature is named), VDD = 3.3 V, HV devices only
(`sg13_hv_nmos` L >= 0.45 um, `sg13_hv_pmos` L >= 0.40 um, model range W 0.3..10 um
per finger).

Files: `mux/mux.spice` (slice), `scan/scan.spice` (register cells), the register
`sp_scan<N>` written by `::sp::scan::netlist` (`scan/bench/_scan.tcl`), benches
`mux/bench/*.tcl`, `scan/bench/*.tcl`, layout generators `scan/magic/rowcells.tcl`,
`scan/magic/register.tcl`, `mux/magic/slice.tcl`, flow `scan/bench/_layout.tcl`
(commands `mux_layout`, `scan_layout`, `mux_signoff`), plot `post/mux_ron.py`, tests
`tests/mux_*.test`, `tests/scan_*.test`.

## 1. Architecture

- **N slices, one shared sense pad.** Slice i connects stack i's Kelvin sense node (A) to
  the shared DC sense pad (B) through a transmission gate. N = max(8, pads in
  `tile/tile.plan`) = 8 today (3 pads in the plan: slices 3..7 are spare; tying their A to
  VSS, VDD or a stack's force side gives on-chip references for the sense path).
- **Selection is one-hot.** Bit i of the register drives slice i: one bit set = one stack on
  the pad, no bit set = none. RSTB (active low) clears every update latch, so after
  power-up (RSTB held low) no slice is on. The register can hold several ones (the
  pattern test uses all ones to switch every path at once); the measurement plan selects
  one at a time. A binary address + decoder would forbid two at once but hides which
  slice a register bit drives and adds a decoder of 8 gates; one-hot keeps the scan
  test of every select line direct.
- **Register = shift chain + update latch.** Static master-slave flip-flop per bit
  (`sp_dff`), a transparent-high latch (`sp_lat`) between it and the slice: shifting
  does not disturb the selection until UPD is pulsed. Scan-out buffer `sp_sobuf` drives
  the SO pad. No kit standard cell; every node is driven by a complementary pair or a
  transmission gate: **no static current path** (standby below).

## 2. Mux slice sizing

Slice (`mux/mux.spice`): TG nMOS 160 um / 0.6 um (16 x 10 um), pMOS 260 um / 0.4 um
(26 x 10 um); two local inverters SEL -> ENB -> EN (n 2/0.45, p 4/0.4).

### Ron over 0..3.3 V (`mux_ron`)

Hand: from the kit at Vgs = 3.3 V (bench-free per-um sims) k'n = 126 uA/V^2,
k'p = 33 uA/V^2 (tt 27 C, mobility degradation included). The nMOS' source follows the
signal, its body effect raises Vtn to about 1.05 V at mid-rail; |Vtp| about 0.85 V.
- signal 1.65 V: Gn = 126u x 160/0.6 x (3.3-1.65-1.05) = 20 mS, Gp = 33u x 260/0.4 x
  (1.65-0.85) = 17 mS: Ron = 27 ohm (ngspice tt: 25 ohm).
- signal 2.2 V (the worst point): the nMOS is off (Vov ~ 0), Gp = 33u x 650 x 1.35 =
  29 mS: Ron = 34 ohm (ngspice tt: 32.1 ohm at 2.2 V).
- ss 125 C: mobility down about 30 %, thresholds up: about 44 ohm.

| corner (temp) | schematic | extracted (R+C) | limit |
|---|---|---|---|
| tt (27 C) | 32.10 ohm | 33.06 ohm | 50 ohm |
| ss (125 C) | 43.88 ohm | 44.85 ohm | 50 ohm |
| ff (-40 C) | 23.70 ohm | 24.69 ohm | 50 ohm |

(Extracted view with the slice's guard rings, issue 21 item 2: `tclsh stackpad bench mux_ron
tests/cases/stacks/s4x4.stack -view extracted -corners "tt ss ff"` after `mux_layout`, working
tree on top of 4c496bf; without the rings the same command gave 33.00 / 44.79 / 24.63 ohm: the
rings move the pMOS 1.68 um to the right and the A and B buses grow by as much.)

Worst point at 2.15-2.25 V signal at every corner. Plot: `build/report/mux/mux_ron_schematic.png`
and `..._extracted.png` (corner and temperature in the legend). The pMOS sets the worst
point: at 2.2 V the nMOS has no overdrive, so the pMOS width is what the ss corner needs.

**Why the ff operating points start with gmin stepping (issue 28).** At ff (-40 C) every
one of the 67 operating points of the schematic `mux_ron` deck (4 of 67 in the extracted
view) prints `Note: Starting dynamic gmin stepping` on stderr; tt and ss print none. It
is a hard start, not a node without a DC path, and not the deck's options:
- every node of the slice has a DC path (SEL, VDD, A and B are sources, EN and ENB are
  driven by static inverters); no `singular matrix` is reported, and gmin stepping ends
  at the deck's own gmin with a converged Newton solution (a DC solution, which the
  runner accepts);
- ngspice's default gmin and abstol give the same 67 notes, and so does `itl1` raised
  from 100 to 5000: the direct Newton iteration from the all-zero start cycles, it is
  not merely slow;
- the smallest circuit that shows it is one `sg13_hv_nmos` (w 2 um, l 0.45 um) with its
  gate at 3.3 V pulling a 1 Gohm resistor to 3.3 V, at `mos_ff` and -40 C (the first
  driver inverter of the slice is this case); at `mos_tt` -40 C, at `mos_ff` 27 C and
  -20 C it converges directly, at `mos_ff` 0 C it does not: the kit's PSP model at the
  fast corner near the cold end, started from 0 V, not a property of the slice;
- a `.nodeset` on ENB (any value, 0 V included: it changes only the first iterations)
  removes the notes, and the 67 Ron figures are then identical to the last printed
  digit (23.7035 ohm worst at ff).
So the deck is not at fault and is left as it is; what made the note harmful was that it
was written into the same file as the figures and cut them (`RON 8.86357Note: ...`).
Since issue 28 the figures go to a file of their own (`ron.rows`) and the note stays in
`ron.err`, where the runner judges it.

Monte Carlo (worst point per run; `build/report/mux/mux_ron_mc_schematic_<corner>.tsv`): before
issue 24 the global statistics at tt only (`mos_tt_stat`, seed 7): short form 10 runs: mean 32.24
ohm, sigma 1.34 ohm, max 35.14 ohm; long form 100 runs: mean 32.27 ohm, sigma 1.19 ohm, max 35.52
ohm (mean + 3 sigma 35.8 ohm). Since issue 24 also the kit's device mismatch at every corner
(`mos_<c>_mismatch`, seeds 17 / 27 / 37), short form, 10 runs each (`tclsh stackpad bench mux_ron
tests/cases/stacks/s4x4.stack -corners "tt ss ff"`, working tree after b14bbf8): tt statistics
31.98 / 0.86 / 33.33 ohm (mean / sigma / max), tt mismatch 32.12 / 0.30 / 32.52, ss mismatch 43.75 /
0.50 / 44.58, ff mismatch 23.87 / 0.22 / 24.29 ohm; the worst run at ss stays 5.4 ohm under the
limit. Ron matters for matching only
in the sense that every slice must stay under the limit; it does not enter the Kelvin
reading (next paragraph).

**What Ron does to the measurement.** The sense path carries only the voltmeter's input
current (pA) plus the off slices' leakage: 50 ohm x 1 nA = 50 nV. The 50 ohm limit is
therefore generous for the Kelvin function; the off-leakage is the figure that matters.

### Off-leakage (`mux_off`, `mux_off_125`)

Bench: slice off (SEL = 0), 3.3 V across it in both polarities (A = 3.3/B = 0 and
A = 0/B = 3.3); the row is the worse current at B (the shared pad node).

Hand: per-um off current of the HV devices at Vgs = 0, Vds = 3.3 V (tt): nMOS L 0.6 um
0.012 pA/um (27 C), 7.9 pA/um (125 C); pMOS L 0.4 um 0.25 pA/um (27 C), 48 pA/um
(125 C), these include the pMOS drain's gate-induced drain leakage and its p+/n-well
junction when the drain is at 0 V. 160 x 0.012 + 260 x 0.25 = 67 pA (27 C);
160 x 7.9 + 260 x 48 = 13.7 nA (125 C).

| corner | mux_off 27 C | limit | mux_off_125 | limit | 7 off slices at the pad, 27 C / 125 C |
|---|---|---|---|---|---|
| tt | 67.3 pA | 100 pA | 13.7 nA | 20 nA | 0.47 nA / 96 nA |
| ss | 5.4 pA | 100 pA | 5.3 nA | 20 nA | 0.04 nA / 37 nA |
| ff | **813 pA** | 100 pA | **41.0 nA** | 20 nA | 5.7 nA / 287 nA |

(extracted view: the same to 0.3 %; `build/report/mux/mux_off_<view>_<corner>.tsv` has both
polarities and -40/85 C in the long form.)

**The ff rows fail, and no transmission gate in this kit can pass them together with
mux_ron.** At ff 27 C the pMOS drain on the 0 V side leaks 2.8 pA/um, mostly
gate-induced drain leakage (gate at 3.3 V, drain at 0 V: it barely changes with
temperature, 249 pA at -40 C) - it scales with the pMOS width only. The pMOS width is
fixed by Ron at ss 125 C at the 2.2 V worst point, where the nMOS cannot help: variants
swept (nMOS/pMOS um): 160/260 -> 43.9 ohm / 813 pA; 240/200 -> 55.4 ohm / 632 pA;
320/160 -> 68.1 ohm / 512 pA; 400/130 -> 82.9 ohm / 423 pA. Reaching 100 pA at ff needs
the pMOS below about 35 um, i.e. Ron above 200 ohm at ss. Ron x Ioff is a property of the
device (ff 27 C: 1.3e-8 V for the pMOS at its best length, so Ron <= 50 ohm forces
>= 260 pA from the pMOS alone). Series (T-switch) or stacked gates do not help with
rail-to-rail 3.3 V across the gate: whichever device touches the rail its gate sits at
has Vgs = 0, and the GIDL needs the gate 3.3 V from the drain. Only a gate driven beyond
the rails (a charge pump, i.e. a clocked supply in standby) would.
Engineering reason for a revision, if the lead wants one: the limit protects the RF pads'
leakage rows and the sense reading; in the tile the A side sits at VDD (the RF pads' DC
bias) and the shared pad at the selected stack's voltage, also about VDD, so the off
slices see about 0 V, not 3.3 V; and a voltage reading through 50 ohm is not disturbed
by nA. A limit written at tt (or at ss/tt only) keeps the intent. The spec table is not
changed here.

### Charge injection (`mux_inject`, report)

Hand: channel charge at turn-off, nMOS Cox W L (VDD - V - Vtn) = 4.66 fF/um^2 x 96 um^2
x 2.4 V = 1.07 pC at 0.2 V signal (pMOS nearly off), the pMOS' likewise near 3.1 V,
opposite sign; near mid-rail the two cancel. About half goes to the pad side, plus the
gate-overlap coupling of the 3.3 V EN/ENB swing (~0.15 pC).

ngspice (`build/report/mux/mux_inject_schematic_<corner>.tsv`; pad = 1 pF + the 7 off
slices, A behind 1 kohm; step of the floating pad 200 ns after turn-off; Q and the off
slices' own pad capacitance C_B from a second run with 2 pF):

| signal | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| 0.2 V | -299 mV (Q = -0.86 pC, C_B 1.9 pF) | -262 mV (-0.82 pC) | -333 mV (-0.93 pC) |
| 1.65 V | +2 mV (cancels) | -1 mV | -2 mV |
| 3.1 V | +277 mV (Q = +1.13 pC) | +225 mV (+1.23 pC) | +323 mV (+1.14 pC) |

The pad then floats; it
does not matter for a measurement: the next selected slice re-drives it within
(Ron + source) x C_pad, nanoseconds, and the reading is DC.

### ESD exposure of the shared DC pad and of the sense nodes

- **Shared sense pad (B side).** It is a protected DC pad: the dual-diode cell
  (`clamp/dcpad.spice`: p+/n-well diode to VDD, n+/p-sub diode from VSS) plus the RC rail
  clamp (`clamp/clamp.spice`), designed in `clamp/` (issue 4); not designed here. The mux
  adds only diffusions on that node: 8 x the B side of the switches, i.e. n+/p-sub and
  p+/n-well(VDD) junctions in parallel with, and of the same polarity as, the pad cell's
  diodes (they share, they cannot open a new path). No gate is connected to the pad; the
  switch gates (EN/ENB, near VSS/VDD when unpowered) see the pad voltage across their
  gate-drain overlap, which is exactly what hbm_peak (11.2 V, design review d) bounds for a
  protected DC pad through the real clamp path (issue 4 reports it).
- **Sense nodes (A side) - a finding for the tile.** The Kelvin sense node is the stack's
  top node, i.e. the RF pad itself. The A side of an off slice puts on it
  (`mux_load`, tt): **C = 131 fF at 2.4 GHz** (the 4x4 stack alone is 146 fF against the
  200 fF cpad_2g4 limit) and two junction diodes, p+ to the n-well at VDD and n+ to the
  substrate: 0.32 mA into A at 3.8 V, 2.5 mA at 4.0 V, 0.14 mA out at -0.5 V. An RF swing
  of more than about 0.5 V above VDD is clipped by the mux, and an HBM zap on the RF pad
  finds a one-diode path pad -> sense metal -> mux p+ -> VDD in parallel with the
  4-diode string. **Recommendation:** a series resistor in every sense line at the stack
  (tile level, not inside the slice, whose Ron is specified): 10 kohm (e.g. rppd) makes the
  mux look like 0.3 fF in parallel with 10 kohm at 2.4 GHz, limits the clipping current to
  about 0.2 mA at a 3 V swing and the ESD current into the sense line to tens of mA, and
  costs 10 kohm x 13.7 nA = 0.14 mV of Kelvin error at 125 C tt (0.7 uV at 27 C). The
  lead decides; the stack's RF and HD benches do not include the mux today.

## 3. Scan register

Cells (`scan/scan.spice`, all HV): inverter n 0.6/0.45 p 1.2/0.4; 2x inverter (clock
buffers, forward inverters of the storage loops) n 1.2 p 2.4; weak feedback inverter
n 0.3/1.0 p 0.3/1.0; delay inverter n 0.6/5 p 1.2/5; transmission gate n 0.6/0.45
p 1.2/0.4; NAND2 n 0.6 p 1.2.

- **Write-back.** With equal forward and feedback inverters the first version lost its
  master state at the ff corner: during the cb/cd overlap of the rising edge the slave's
  stored value drove back through the slave gate into mb and flipped the master. Fix:
  forward inverters 2x, feedback inverters weak (W/L 0.3/1.0), so the writing side
  always wins.
- **Hold.** The local clock buffer makes cb and cd one inverter apart; a flip-flop's Q
  must not reach the next master before that master has closed. Q leaves through a
  long-channel inverter (L = 5 um) and an inverter. Hold margin against clock skew along
  the data direction (`scan_hold`, four flip-flops, receiver late by delta per stage,
  delta swept 0..3 ns): **1.0 ns at ff -40 C, 1.0 ns at tt 27 C, 1.5 ns at ss 125 C** on
  the kit's own models with a 0.1 ns step (issue 21; in 0.1 ns steps of delta: 1.1 ns at
  ff, 1.4 ns at tt); on the former patched copy with 1 ns steps it read 0.75 ns at ff
  (with the first, equal-sized buffer it was below 0.3 ns at ff). The clock edges inside
  a bit differ by wire RC only (picoseconds across the 361 um register). The layout brings CLK in from the scan-out end, so on silicon the skew has the
  safe sign.
- **Setup.** The same chain at 100 MHz (10 ns period, 0.2 ns edges: the pattern test's
  fastest clock), the receiving flip-flop clocked early by delta per stage, so each stage
  has T - delta for clock-to-Q plus setup (`scan_setup`, delta swept 0..9.5 ns): **setup
  margin 8 ns at tt 27 C, 7.5 ns at ss 125 C, 8.5 ns at ff -40 C** (steps of 0.5 ns above
  6 ns; clock-to-Q plus setup about 2, 2.5 and 1.5 ns), from `tclsh stackpad bench
  scan_setup tests/cases/stacks/s4x4.stack -corners tt|ss|ff` on b15021e, 2026-12-18,
  `build/report/scan/setup_schematic_<c>.tsv`. The hold sweep of the same decks (working
  tree before that commit) gave the hold margins above again.
- **Latch with clear.** `sp_lat`: transmission gate (UPD), NAND2 with RSTB, weak feedback;
  RSTB = 0 forces SEL = 0 whatever UPD does.

### Pattern test (`scan_pattern`)

Transistor level, 8 bits + 8 mux slices, the stack sides at distinct voltages
0.2..3.1 V behind 1 kohm, the sense pad 20 kohm || 1 pF: RSTB, 8 flush clocks, a walking
one through stage 0..7 with an update after every clock (each slice alone on the pad),
all ones (every slice on), RSTB pulse (none), all zeros (none), 8 read-back clocks. SO is
checked before every clock against a model of the register (the walking one, the ones and
the zeros leave through SO bit by bit), every SEL and the sense pad after every
update/reset: 132 checks.

Checks passed, and the largest distance of the sense pad from the divider value, on the
kit's own models (issue 21). "before": the decks as they were (two-point edges), only the
patched copy of the kit library dropped; "after": every input edge in 10 segments (next
section). On the former patched copy every deck passed too (132/132).

| view, scan clock | tt 27 C before / after | ss 125 C before / after | ff -40 C before / after |
|---|---|---|---|
| schematic, 10 MHz | 132/132, 2.44 mV / 132/132, 2.44 mV | 132/132, 0.99 mV / 132/132, 0.99 mV | 132/132, 3.25 mV / 132/132, 3.25 mV |
| schematic, 100 MHz | 132/132, 2.44 mV / 132/132, 2.44 mV | 132/132, 0.99 mV / 132/132, 0.99 mV | 132/132, 3.25 mV / 132/132, 3.25 mV |
| extracted, 10 MHz | 132/132, 10.4 mV / 132/132, 10.6 mV | 132/132, 10.5 mV / 132/132, 10.6 mV | 132/132, 10.6 mV / 132/132, 10.5 mV |
| extracted, 100 MHz | 132/132, 19.2 mV / 132/132, 19.2 mV | 132/132, 19.0 mV / 132/132, 19.7 mV | 132/132, 18.9 mV / 132/132, 19.0 mV |

**Fastest scan clock simulated: 100 MHz** (long form; the short form in CI runs 10 MHz).
The sense pad reads the selected stack side within 3.3 mV of the divider value on the
schematic and within 20 mV on the extracted view (the check allows 50 mV;
`build/report/scan/pattern_<view>_<corner>_<f>MHz.tsv`, one line per check). The
committed decks passed before the fix as well: their step sequence happened to miss the
failure, which a change of tolerance or integration method brings back (next section).

Simulator settings: the kit's own models, unmodified (no copy of a kit file is loaded
or written: `tests/kit_copies.test`); reltol = 3e-3 (results within 2 mV of 1e-3); every
input edge written as 10 linear segments (next section).

### Pattern test, hold and setup over the kit's mismatch (`scan_mc`, issue 24)

The pattern test above with the kit's device mismatch (`mos_<c>_mismatch`, `res_<r>_mismatch`,
`cap_<c>_mismatch`; every transistor its own draw of threshold, mobility, W and L), one deck per
sample (fixed seeds 7101.. / 7201.. / 7301.. at tt / ss / ff), and the flip-flop chain's hold and
setup sweeps (`scan_hold`, `scan_setup`; `::sp::scan::chain_sweep`) with the same seed. Two things
the nominal decks did not need: each sample's pattern deck starts from the nominal corner's
operating point (`.nodeset` on every node; from ngspice's own start the latches' operating point
with mismatch failed for most draws), and its largest time step is T/50 (at T/10 the sample of
seed 7303 at ff stopped at 452 ns with "Timestep too small" in a flip-flop, the runaway of the next
section; at T/50 and T/100 it runs). The gate: every check of every sample passes, and each
sample's chain delivers its pattern at zero skew in both sweeps; the least margins over the
samples are reported (`::sp::scan::mc_least`).

Long form, 10 samples per corner, hold steps 0, 0.5, 0.75, 1.0, 1.5 ns, setup steps 0, 5, 6, 7,
7.5, 8, 8.5 ns (`tclsh stackpad bench scan_mc tests/cases/stacks/s4x4.stack -corners tt|ss|ff
-form long`, the code of b15021e, 2026-12-18, about 33 min per corner on one core,
`build/report/scan/pattern_mc_schematic_<c>.tsv`):

| corner | samples passing every check | smallest margin SO / SEL / sense pad (V; tolerance 0.66 / 0.33 / 0.05) | smallest hold margin | smallest setup margin at 100 MHz |
|---|---|---|---|---|
| tt 27 C | 10 of 10 | 0.66 / 0.33 / 0.0473 | 1.0 ns (every sample; nominal 1.0 ns) | 8 ns (every sample; nominal 8 ns) |
| ss 125 C | 10 of 10 | 0.66 / 0.33 / 0.0487 | at least 1.5 ns (every sample passes the sweep's largest step; nominal 1.5 ns) | 7.5 ns (every sample; nominal 7.5 ns) |
| ff -40 C | 10 of 10 | 0.66 / 0.33 / 0.0465 | 1.0 ns (every sample; nominal 1.0 ns) | at least 8.5 ns (every sample passes the sweep's largest step; nominal 8.5 ns) |

SO and SEL sit on their rails in every sample (their margins are the whole tolerance); the sense
pad is 2.5-3.5 mV from the divider value, as nominally: the mismatch moves none of them by more
than 0.1 mV, and no sample's hold or setup margin leaves the nominal step. The short form in CI
runs one sample per corner with hold steps 0 and 1.0 ns and setup steps 0 and 7 ns
(tests/scan_mc.test); planted on a copy, a 1 mV sense tolerance (tests/faults/scan_sense_tight.tcl),
the hold chain's receivers 1.5 ns late (scan_hold_late.tcl) and a 2.0 ns setup period
(scan_setup_fast.tcl) each fail the gate with its own message, naming the sample.

### "Timestep too small" at the clock edges: the cause (issue 21)

Until issue 21 the transient decks of the register (pattern, hold) loaded a copy of the
kit's HV MOS library with the pMOS impact-ionisation term switched off, because ngspice-45
stopped them with "Timestep too small" at clock edges and the failure "followed" that
term. That was a mask, not the cause. What happens (found on the kit's library with
ngspice's `set ngdebug`, and with gdb on `psp103.osdi` trapping the first invalid
floating-point operation):

1. ngspice takes a time step across most of an input edge (0.8 ns of a 2 ns clock edge;
   most of the failing pattern decks below stop at the falling clock edge at 1.2 us). Inside it every bit's clock buffer
   switches; Newton's iterates of the OSDI PSP model, which has no junction or gate
   voltage limiting (the kit's `psp103` Verilog-A has no `$limit`, unlike ngspice's
   built-in MOS models), go volts off: cd -13 V, mb -13 V, s +11 V in the first
   iterations. That point converges after some 25 iterations, but is rejected (truncation
   error).
2. ngspice-45 starts the shorter retry from the last iterate of the rejected point, not
   from the last accepted solution. From there Newton runs away: 10 V, 100 V, 1 kV ... 1e10 V
   within 25 iterations (traced: the pattern deck at 1.2009 us, the hold deck at 511 ns).
3. At such voltages PSP takes the square root of a negative round-off residue (the trap
   fired inside `eval_0` of `psp103.osdi`, instance `x0.xt4.xp`, a pMOS): the solution is
   NaN (`ngdebug`: "non-convergence, node ... is nan").
4. Every further retry starts from NaN and fails; the step is cut 8x down to about 1e-21 s:
   "Timestep too small". The node ngspice names (`xreg.xb0.xf.cb`, `x0.cb`, `d1`) is only
   the first free node of the matrix, holding NaN.

Switching the pMOS impact ionisation off changes the iterates (its expression is one of
the places where PSP meets the runaway voltages), so a given deck passed; the failure is
chaotic in the step sequence. On the kit's library, with the old decks:

| deck (kit library, old edges) | runs | "Timestep too small" |
|---|---|---|
| pattern, schematic + extracted, tt ss ff, 10 and 100 MHz, as committed | 12 | 0 |
| pattern, schematic 10 MHz tt ss ff: reltol 3e-3/1e-3 x trap/gear x max step 10/5/2.5 ns | 36 | 16 (trap 3 of 18, gear 13 of 18) |
| hold (4 flip-flops, 1 ns edges), skew 0..3 ns by 0.1 ns, tt ss ff, trap reltol 3e-3 | 93 | 3 (the committed bench: ff, 1.5 ns) |
| same, gear / reltol 1e-3 / both | 279 | 10 |
| same, itl4 50, klu, gmin 1e-10, rshunt 1e10, vntol 1e-5 (failing decks only) | 110 | 29 |
| same, the inputs through kit-device inverters (a driver like the pad's) | 186 | 12 |

Not the cause: the edges were finite already (T/50, 1 ns); the integration method, the
tolerances, the Newton limits, gmin/rshunt and a real driver in front of the inputs each
move the failures, none removes them: the failure is the restart from a bad iterate, which
any step across a whole edge can trigger.

The fix keeps Newton's start near its solution: no time step spans more than a tenth of
an input edge. `scan_pattern` writes every edge of its ideal sources as 10 linear segments
(same waveform, T/50 rise and fall; each corner is a breakpoint, so the steps inside an
edge are at most T/500 and the flat parts are not slowed); `scan_hold` limits its step to
0.1 ns (its edges are 1 ns). Checked with the same perturbations:

| deck (kit library, fixed) | runs | "Timestep too small" |
|---|---|---|
| pattern, schematic 10 MHz tt ss ff: reltol 3e-3/1e-3 x trap/gear | 12 | 0 (before: 5) |
| hold, skew 0..3 ns by 0.1 ns, tt ss ff, trap reltol 3e-3, max step 0.1 ns | 93 | 0 (max step 0.2 ns: 1) |

Cost: the pattern deck at 10 MHz takes about 6900 time points instead of 2300 (tt
schematic 48 s instead of 30 s).

### Standby leakage (`scan_standby`, for the tile's standby row)

Register + 8 slices, static (CLK = UPD = SI = 0, RSTB = 1), content 0, no slice selected,
VDD 3.3 V; "nominal": stack sides and sense pad at 3.3 V (the tile's bias), "worst":
sense pad at 0 V (3.3 V across every off slice). Total drawn from the 3.3 V nodes:

| corner | 27 C nominal | 27 C worst | 125 C nominal | 125 C worst | register alone 27 C |
|---|---|---|---|---|---|
| tt | 0.044 nA | 0.58 nA | 8.7 nA | 119 nA | 0.032 nA |
| ss | 0.005 nA | 0.048 nA | 3.2 nA | 46 nA | 0.003 nA |
| ff | 0.50 nA | 7.0 nA | 29 nA | 357 nA | 0.38 nA |

(`build/report/scan/standby_schematic_<corner>.tsv`, also -40 and 85 C; "worst" counts the
stack-side current through the off slices into the 0 V pad.) Against the 100 nA tile
standby row (27 C) the block takes at most 0.5 nA in the tile's bias and 7 nA in the
worst case, at ff.

Hand: register 324 devices, about half off, 0.6-1.2 um wide: ~200 um x 0.1-0.2 pA/um
= 0.03 nA at tt 27 C.

## 4. Layout

By script (Magic Tcl, kit layer types, no kit cell, no kit generator):

- `sp_scan8`: one row, 8 identical bits + the scan-out buffer, VSS rail on a p-tap strip,
  nMOS, pin gap, pMOS in one n-well, VDD rail on an n-tap strip; all local wiring on
  Metal1/poly, nets routed by Metal2 stubs to Metal3 tracks (track 0 the data line
  SI -> q0 -> ... -> q7 -> buffer, 1 CLK, 2 UPD, 3 RSTB); SEL<i> and SO leave on Metal2
  at the top edge, CLK/UPD/RSTB ports at the buffer end. 360.9 um x 8.2 um = 2960 um^2 (bit
pitch 45 um), 328 devices (the buffer's fingers merge to the schematic's 324).
- `sp_mux`: nMOS and pMOS switch blocks side by side (vertical 10 um fingers, S/D columns
  alternating A/B), straps Metal1+Metal2 with Via1 strips, A and B buses Metal2-4 1.8 um
  wide with their ports at the middle, the two drivers in a row cell underneath. Guard rings
  (issue 21 item 2): both switches are tied to pads (A to a stack's sense node, B to the
  shared DC sense pad), and the layout rules' latch-up guidelines for MOS tied to a pad
  (SG13G2 layout rules rev 0.4, 7.2.1) ask for a ring round each and a double ring between
  the n- and p-channel devices: a closed p+ ring on VSS (0.5 um, the former p-tap column its
  left side) round the nMOS and a closed n+ ring on VDD (0.4 um, the former n-tap columns its
  sides) in the n-well round the pMOS, both outside the A and B buses, contacted all round
  with Metal1 over them; checked by the guard-ring check in `mux_layout` (docs/layout.md
  "The guard-ring check"). 45.9 um x 26.1 um = 1198 um^2 (44.2 um x 24.8 um = 1096 um^2
  before the rings).

Sign-off (`tclsh stackpad mux_layout`, `scan_layout`; report `build/<block>/layout/signoff.txt`):
the kit's full KLayout deck (run_drc.py main + extra rules + antenna, no density) 0 errors,
Magic DRC 0 errors, netgen LVS (kit setup; final result, property errors and pins
parsed) match. Extraction: register with parasitic C, slice with parasitic R and C
(extresist): the first slice layout, with Metal1 straps and 0.6 um Metal2 buses, added
8 ohm to Ron (ss 52 ohm, failing); the straps and buses were widened and stacked, the
metal now adds 0.9 ohm.

Planted faults (CI): `tests/mux_fault.test` (switch nMOS at a tenth of its width: mux_ron
204/324/132 ohm at tt/ss/ff, all fail the checker), `tests/scan_fault.test`
(`tests/faults/scan_short_data.tcl` on a copy of the generator: a Metal3 bar shorts bit 3's
data input to the CLK track: LVS fails, the pattern test on the extracted view fails).

## 5. Tests and run times

`TESTS='{mux,scan}_*.test' taskset -c 0,1 tclsh tests/all.tcl` (2 cores, idle machine,
one ngspice thread per deck): 293 s wall in total - mux_bench 3 s, mux_fault 3 s,
mux_layout 102 s (both layouts with the full KLayout deck, extracted mux benches at three
corners, extracted pattern test at tt), scan_fault 92 s, scan_pattern 86 s (tt, ss, ff),
scan_standby 7 s. 11 tests pass; the two mux_off tests (schematic and extracted) fail at
the ff corner, as section 2 explains. The long forms (`make`): benches at three corners
about 6 min, `mux_signoff -form long` (pattern test at 10 and 100 MHz at three corners on
the extracted view) about 11 min, single-threaded. Since issue 21 the pattern decks land on
every tenth of each input edge (about 3x the time points): with one worker on a shared
machine scan_pattern took 281 s and scan_fault 246 s; `bench scan_pattern -form long` 7.6 min
on the schematic and 24 min on the extracted view, `scan_hold` 6.6 min (0.1 ns steps).

## 6. Open points

- mux_off (ff, 27 C: 813 pA) and mux_off_125 (ff: 41 nA) fail; see section 2 for why no
  sizing passes them together with mux_ron, and what a revised limit would rest on.
- The mux's A side loads the RF pads (section 2, ESD/sense nodes): a series resistor per
  sense line at the stack is proposed; it is a tile decision.
- The slice's extracted view carries the metal resistance at 27 C values (Magic's sheet
  resistances have no temperature coefficient): at 125 C the 0.9 ohm of metal is about
  1.2 ohm; ss Ron 45.1 ohm.
- The register's extracted view carries parasitic C only. Its longest wires are the
  Metal3 CLK/UPD/RSTB tracks, 361 um x 0.26 um, about 140 ohm end to end against
  kilo-ohm gate drivers and the off-chip pin driver: an RC of picoseconds.
