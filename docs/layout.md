# Layout and sign-off (issue 5)

How the stack layouts are drawn, checked and extracted, and what the extracted view is.
Commands (all through the driver, each an exit code):

```
tclsh stackpad layout  STACK [-fault F]            draw (Magic Tcl) -> build/stacks/<name>/layout/<name>.{mag,gds,png}
tclsh stackpad drc     STACK [-deck full|magic|both]
tclsh stackpad lvs     STACK
tclsh stackpad guard   STACK|clamp|dcpad|central  guard-ring check (section "The guard-ring check")
tclsh stackpad pex     STACK                       -> build/stacks/<name>/<name>.ext.spice (-view extracted)
tclsh stackpad signoff STACK [-form F] [-corners C] all of it + the benches on both views
                                                   -> build/stacks/<name>/layout/signoff.md
```

A check that cannot run fails (issue 42): `drc -deck magic|full` reports the other deck as
"DRC not run" (never 0) and `signoff` with one deck left out fails; every block command's
`-drc 0` (a shortcut of the tests) writes "DRC not run (-drc 0)" for both decks and exits 1
even when every check that ran passed. A missing or cut-short report of Magic, KLayout, netgen
or the kit's LVS fails with its own message naming the file (README, "Tools are judged";
`tests/cannot_run.test`).

Files: `layout/stack.tcl` (the generator, runs inside Magic), `layout/magic_util.tcl`
(paint helpers), `layout/guardring.py` and `layout/render.py` (KLayout), `lib/layout.tcl`
(driver side: running Magic/KLayout/netgen, judging their output, the extracted view),
`post/layout_prepost.py` (pre/post figure), `tests/layout_stack.test`.

## Geometry

`lib/geometry.tcl` stays the one source of the diode geometry: the generator reads the
finger pitch, n+ stripe width (0.36 um), p+/n+ spacing (0.30), n+ extension (0.50) and
n-well enclosure (0.62) from it, and the extracted view takes each tub's size from it. The
values are legal for the kit's rules (pSD.c 0.18 + pSD.d1 0.03 <= 0.30; NW.c 0.31 <= 0.62); none
needed correcting. A drawn tub is exactly `wnw x lnw` of `::sp::geom::diode`.

Fingers run along x: Magic reports a pdiode's x extent as `w`, so a p+ stripe of
`finger_w` x `finger_l` extracts as `dpantenna w=finger_w l=finger_l`, the schematic's sizes.
Magic marks the diode with its `pdiode` type, written to GDS as the diode recognition layer
`Recog.diode` 99/31 over p+ Activ in NWell (the kit's `dpantenna` generator,
`ihp-sg13g2-dio.tcl`, draws `pdiode`/`pdic` with an `nsd`/`nsc` ring in `nwell`).

Cell plan (`layout/stack.tcl` header): one column per string (F1 B1 F2 B2 ...), the
backward columns upside down so that both strings start/end at the top node (top of the
cell) and at RET (bottom). Metal1 fingers on every stripe; vertical straps (Metal3..Metal4
for the 4x4, Metal2 pads at their own crossings) cross the fingers, alternating between two
position sets, so one set of straps is both the cathode collector of diode j and the anode
feed of diode j+1 - no lateral bus. Strips (the straps' top metal..TopMetal1 with via farms,
section "Wiring and extraction (issue 15)") join the string ends; the PAD and RET plates are TopMetal1+TopMetal2 (pins on TopMetal2), SENSE a
TopMetal1 tap, SUB the guard ring.

**Why straps and narrow Metal1.** The first plan (metal straps along the fingers to side
buses, Metal1..Metal3 0.87 um wide, 0.24 um apart) extracted 81 fF of anode-cathode
sidewall capacitance per diode (the kit's Metal1 sidewall coefficient: 28.7/(s-0.057)
aF/um = 157 aF/um at 0.24 um) and a 4x4 cpad_2g4 of 235 fF at tt. Narrow Metal1 fingers
with crossing straps starting at Metal3 (Metal3-over-Metal1 23 aF/um^2 instead of 67 for
Metal2) brought it to 35 fF per diode. The strap plan (`::lay::stack::rules`) picks the
strap count, Metal1 width and strap metals that carry the current (below) with the least
estimated coupling.

**PWell:block gap (issue 44).** A stack description's `pwb_gap` (0, or 0.62..2.0 um) draws a
PWell:block ring of that width around every n-well tub (Magic's `pblock`, GDS 46/21; painted
before the n-well, so the ring ends at the tub's edge and never overlaps it): the p-well starts
`pwb_gap` away from the tub, the kit's `ddnwpsub` parameter `xd`, which the simulation view
passes from `::sp::geom::diode` (`xd=` on every `spd_pnw` / `spd_nw` line; the `dsub_2kv_mod`
sections have no such parameter and ignore it). The slots and the columns move apart by twice
the gap, so the p-well between two tubs keeps its 1.8 um (NW.b1), and the guard ring keeps its
1.5 um from the rings (PWB.a/b/c 0.62, PWB.e/f 0.31/0.24 um all hold). The tiny stack at 0.62
and 2.0 um signs off on the kit's full deck, Magic's deck and both LVS tools; at 0.615 um (only
through a planted fault, the description refuses it) both DRC decks name PWB.a
(tests/gap.test). On the tiny stack at tt a 0.62 um gap lowers cpad_2g4 from 148.0 to 137.3 fF
(`tclsh stackpad bench stack_sp tests/cases/gap/tiny_gap0p62.stack -corners tt`, working tree
after c0bfbc6). With a gap the kit's `ddnwpsub` has no capacitance when hot (its sidewall junction
potential falls below zero: above 100 / 80 / 40 C for 0.62 / 1 / 2 um, tests/gap.test); at 125 C
stack_sp then takes the tubs' conduction as the kit has it with their capacitance elements set to
zero (`::sp::tub::neutral_lines`) and the hot bound as their whole capacitance (150.5 fF at ss
on the tiny stack with 0.62 um, 162.6 fF without a gap), the kit's figure beside it NaN;
stack_leak runs as it is (DC); stack_harm stops with a message (spec/open.tsv,
part.gap.hot.harm).

## HBM current rule (metal sizing)

2 kV HBM: I = 2000 V / 1500 ohm = 1.333 A peak, divided over `parallel` strings and then
over the fingers (0.167 A per finger for 8 fingers).
- **Metal lines: at most 0.2 A per um^2 of cross-section** (20 MA/cm^2). Assumption, not a
  kit number: the kit documents give only DC electromigration limits (SG13G2 process spec
  rev 1.2 section 2.15, 11 years at 105 C: Metal1 1 mA/um, Metal2-5 2 mA/um, TopMetal1
  15 mA/um, TopMetal2 16 mA/um); AlCu lines open at about 60 MA/cm^2 under 100 ns pulses
  (ESD literature), so 20 MA/cm^2 keeps a factor 3. Thicknesses from process spec table 2.16
  (Metal1 0.42 um, Metal2-5 0.49, TopMetal1 2.0, TopMetal2 3.0).
- **Contacts and vias: at most 50 x the kit's DC limit** (Cont 15 mA, Via1-4 20 mA,
  TopVia1 70 mA, TopVia2 500 mA per cut). Assumption as above.
- What it gives on the 4x4: Metal1 fingers 0.50 um (a finger segment carries at most half a
  strap interval's current, 0.042 A), 2+2 straps per diode on Metal3..Metal4, at least 3.41 um
  wide (0.667 A each; drawn 4.64 um since issue 15, below), 5 Via1 per crossing needed (11
  placed). TOP/RET strips 5 um of Metal3..TopMetal1; force metal 4 um of TopMetal1 (3.3 um
  needed).
- A stack whose fingers cannot carry their share is refused with a clear error (e.g. 2
  fingers of 5 um: "no strap plan carries 0.667 A per finger ...").
- The central block (stack + clamp) checks every part of its discharge path PAD -> stack ->
  RET -> VDD bus -> MB -> VSS against the same rule and states its IR drop (`hbm_path`,
  `ir_drop` lines; section "Central block").

## Wiring and extraction (issue 15)

**Figure of merit.** The strap plan (`::lay::stack::rules`) minimises, among the plans that
carry the HBM current by the rule above, the wiring R of a string plus 0.028 ohm/fF times
the anode-cathode wiring capacitance of one diode (the schematic study's rule of thumb for
the 4x4: R_wire + 0.028 C_wire <= about 1.1 ohm; the stack field `wire_weight` changes the
0.028). Both are estimated from the kit's extraction tables (`ihp-sg13g2-extract.tech`:
sidewall, fringe and overlap coefficients; 9 ohm per Via1/Via2 cut): Metal1 finger sidewall
and fringe, the Metal1 edges of the other net under the straps, the sidewall between the two
strap sets, the Metal1 pad of a second via row, and the crossing vias. The estimate sits
3-5 fF under Magic's capacitance (the Metal2 pads and vias it leaves out) with the right
slope; the choice was checked against Magic on the variants below. Straps may be wider than
the current needs (in steps of one via pitch: more cuts per crossing) and carry one or two
via rows per crossing. The DC pad's XDP keeps the plan it had (`rules_coupling`).

**What it draws** (4x4; 3x3 in brackets): Metal1 fingers 0.50 um (the current rule with
2 straps per set), 2+2 straps per diode on Metal3..Metal4, 4.23 um wide [3.41 um], two via
rows per crossing (2 x 10 [2 x 8] Via1 and as many Via2; one row of 8 before); each finger
is tapped at two points (1/8 and 5/8 of its length for one net, 3/8 and 7/8 for the other),
so its far end is 3/8 of its length from a strap: contacting both ends literally would take
a third strap per set (the 3+3 row below: more sidewall between the sets);
TOP and RET strips 3 um wide on the straps' top metal..TopMetal1 (before: 5 um of
Metal3..TopMetal1) and 0.5 um from the n-wells (before 1.5 um): the SENSE strip is pad-net
metal over the substrate (3.47 um of metal x 3 um carries 2.1 A). Force and sense stay
apart: the force metal lands in the middle of the TOP strip, the SENSE tap leaves at its
left end. Cell 60.12 x 119.47 um = 7183 um^2 [53.88 x 98.31 um = 5297 um^2] (7543 um^2
before). Not drawn (table below): straps from Metal2 (no Via2: the best R + 0.028 C_ak, 2.44 ohm,
but the pad-net capacitance to the substrate the figure of merit leaves out rises with it:
SENSE 9.3 fF, cpad_2g4 at ss 199.1 fF), Metal5 on the straps (and TopMetal1, in an earlier
state of the sweep: the sidewall between the two strap sets grows faster than R falls), 3+3 straps (0.34 um Metal1, but
every strap adds its sidewall to the other set).

**Extraction: how Magic was made to do it** (`::sp::layout::pex`, all in the copy of the
cell that `extresist` reads; the capacitances stay those of the drawn cell):
- *Current along the finger*: `::sp::layout::finger_cuts` cuts every finger's contact row
  (p+ and n+) with 10 nm gaps at both edges of every strap crossing and midway between
  straps, Metal1 painted back. extresist puts one contact node per piece, so each finger's
  current enters its Metal1 at 7 points along it (the piece under a strap straight into its
  vias) instead of at the finger's middle. The diffusions and the n-well stay whole: each
  finger stays one device (64 spd_pn on the 4x4, as before). Cutting the devices and the
  n-well into pieces as well gave the same string R within 0.1 % and 4 x the devices
  (256): extracted stack_hbm took 4 x as long.
- *Straps and strips*: Magic joins the metals of one via area at one point, its centre: a
  strap's Metal3 and Metal4 (and the strips' four metals) shared their current only there
  (+0.3 ohm per string against the hand figure). The generator records a cut every ~2 um
  through every strap's and strip's via arrays (`::lay::stack::viacut`, info key
  `viacuts`), applied in the copy.
- *n-well tie contacts*: Magic chains an n+ tap contact through three planes (n-well, n+
  diffusion, Metal1) with 17 ohm / cuts on each step: 34 ohm per cut (measured on single
  stripes: 34.6 ohm for one cut, 0.496 ohm for the 70 cuts of a 23.98 um stripe; p+
  contacts and vias come out at the kit's 17 and 9 ohm per cut). Every resistor at a diode's
  n-well node is such a contact and is halved (`convert_pex`; the n-well's own spreading
  resistance is in the diode model's rs).
- *Ports*: the tubs carry no labels any more (a label on a tub is where extresist put the
  net's port: RET sat on F1_4's n-well, so the forward current left without crossing F1_4's
  n+ contacts, straps, strip and plate); internal nodes are named on their straps, RET and
  SENSE only by their pins (TopMetal2 RET plate, TopMetal1 SENSE tap). Each tub's spd_nw
  hangs on its diode's n-well node (before: on the net's root, for RET the pin).
- *Size*: the network is reduced exactly (star-mesh elimination of every internal node
  with at most three neighbours, or more when that adds no resistor; no capacitor sits on
  an internal node, so DC and AC are unchanged): 1321 -> 585 resistors on the 4x4, 1017 ->
  434 on the 3x3.

**R and C per string** (`tclsh stackpad wire STACK`, proc `::sp::layout::wire_rc TG`,
`build/stacks/<name>/layout/wire.tsv`). R: the extracted view with one string's diodes
shorted (0 V sources), the other string, tubs and capacitors left out, 1 A DC: forward 1 A
into PAD with RET at 0, R_fwd = V(PAD) - Rforce (the schematic keeps Rforce), backward 1 A
into RET with PAD at 0, R_bwd = V(RET) - Rforce; from the SENSE pin: R_sfwd = V(SENSE),
R_sbwd = V(RET) - V(SENSE). C: Magic's plain extraction of the drawn cell, the capacitance
between each diode's anode and cathode nets (C_ak, it adds to the diode's own; mean and max
per string) and each net to SUB.

| stack, drawing | R_fwd / R_bwd (ohm) | R from SENSE fwd / bwd | hand | C_ak mean / max per diode (fF) | SENSE, RET, PAD to SUB (fF) | R + 0.028 C_ak |
|---|---|---|---|---|---|---|
| 4x4 before, as extracted before (docs above: single point, RET at F1_4's tub) | about 2.4 | | | 35.1 / 35.8 | 9.8, 11.8, 3.1 | 3.4 |
| 4x4 before, extracted as now | 2.070 / 2.072 | | 2.039 | 35.1 / 35.8 | 9.8, 11.8, 3.1 | 3.05 |
| **4x4 now** | **1.431 / 1.444** | 1.351 / 1.396 | 1.343 | **40.7 / 41.5** | 6.6, 8.8, 3.1 | **2.57** |
| **3x3 now** | **1.313 / 1.316** | 1.263 / 1.305 | 1.200 | **35.2 / 35.6** | 7.5, 8.1, 3.1 | **2.30** |
| 12x12 now | 3.350 / 3.367 | 3.273 / 3.320 | 3.404 | 42.1 / 43.7 | | |
| 16x16 now | 4.361 / 4.378 | 4.284 / 4.331 | 4.468 | 42.1 / 43.7 | | |

The forward/backward asymmetry is 1 % (0.013 ohm on the 4x4: the two columns are mirror
images except for the SENSE tap and the force landing, which sit left of the middle). The
SENSE pin reads 0.05..0.08 ohm less than the force landing: the tap leaves the TOP strip
at its left end, downstream of the landing for the forward string.

**Hand figure** (`::sp::layout::wire_hand D`, also in `wire.tsv`): the kit's sheet and cut
resistances as its Magic extraction table states them (`libs.tech/magic/ihp-sg13g2-extract.tech`,
default style: Metal1 110, Metal2..Metal5 88, TopMetal1 18, TopMetal2 11 mOhm/sq; Cont
17, Via1..Via4 9, TopVia1 2.2, TopVia2 1.1 ohm per cut) and the drawn cut counts (the GDS
squares of the kit's Magic output style: Cont 0.16 um at 0.18, Via1/Via2 0.19 at 0.22,
TopVia2 0.9 at 1.06). 4x4: per diode p+ contacts 0.031 (68 cuts per finger), n+ contacts
0.028 (71 per stripe, the two outer stripes carrying half a finger), crossing vias 0.109
(2 x 10 Via1 + Via2 per crossing, 16 + 18 crossings), Metal1 along the fingers 0.036
(uniform injection, both ends to a strap); per string straps 0.236 + 0.075 (Metal3+Metal4,
in and out over a diode's height), strips 0.116, RET joint 0.013, the two plates' TopVia2
0.088 (25 cuts each): **1.343 ohm against 1.431 extracted (+6.5 %)**; 3x3 1.200 against
1.313 (+9.4 %); the old 4x4 drawing 2.039 against 2.070 (+1.5 %). The rest is the strips:
the hand figure runs the current along a strip's width, the extraction spreads it from the
4 um force landing through the 3 um strip into the straps' corners.

**Extracted benches** (sign-off, short forms, `build/stacks/<name>/layout/signoff.md`):

| | cpad_2g4 tt / ss / ff (fF, <= 200) | hbm_peak tt / ss / ff (V, <= 11.2) |
|---|---|---|
| 4x4 schematic | 145.2 / 160.4 / 133.7 | 10.50 / 10.22 / 10.67 |
| 4x4 before, extraction before | 176.6 / 192.7 / 165.1 | 11.70 / 11.40 / 11.89 |
| 4x4 before, extraction now | - / 192.7 / - | - / - / 12.28 |
| **4x4 now** | **176.3 / 192.5 / 164.8** | **11.96 / 11.65 / 12.17** |
| 3x3 schematic | 147.5 / 163.7 / 136.0 | 8.66 / 8.46 / 8.78 |
| **3x3 now** | **182.4 / 199.5 / 170.9** | **10.36 / 10.15 / 10.48** |

(The schematic hbm_peak of the 4x4 is 10.50 / 10.22 / 10.67 on this branch's base; the table
further up has 10.43 / 10.15 / 10.60 from an earlier model state.)

- The 3x3 passes both rows after layout, cpad_2g4 at ss by 0.5 fF: with 5 um strips from
  Metal3 it was 203.1 fF (SENSE to substrate 11.0 fF), so the strips decided it. Its
  hbm_peak has 0.7 V margin: a plan with less C and more R would buy cpad margin (one via
  row: C_ak -2.8 fF, R +0.3 ohm, cpad_2g4 ss 201.0 fF with the old strips).
- The 4x4 still fails hbm_peak after layout, now by 0.45..0.97 V; the honest extraction
  made it worse than the old figures (RET port at the pin, tubs on their nodes), the new
  wiring took 0.11 V of that back at ff. Its cpad_2g4 passes by 7.5 fF at ss.
- Against the target (about 0.5 ohm and 10 fF per string): the contacts alone are 0.24
  ohm per 4x4 string (one row per finger, 17 ohm per cut), the crossing vias 0.44, the
  straps 0.31; the Metal1 fingers' own sidewall and fringe is 24 fF per diode (19.7 fF at
  the 0.26 um minimum, which the current rule allows only with 4 straps per set, whose
  sidewall costs more). This cell topology (interdigitated Metal1 fingers, crossing
  straps) does not get near 10 fF of anode-cathode capacitance per diode.

**Asymmetry of the two strings** (issue 15 item 4; `wire.tsv` and stack_harm, short form,
`build/stacks/<name>/harm_<view>_<corner>/`). The forward and backward columns are mirror
images except for the SENSE tap and the force landing: on the 4x4 the wiring R differs by
0.013 ohm (1.431 / 1.444, 0.9 % of the wiring, about 0.2 % of a string's whole series
resistance with its diodes' 4 x 1.24 ohm) and the mean anode-cathode coupling by 0.59 fF per
diode (40.69 / 40.10, 1.5 % of the wiring, about 0.2 % of a diode's own capacitance); on the
3x3 0.002 ohm and 0.01 fF. The asymmetry at which hd2_hd3 fails, from stack_harm's width sweep
on the schematic (the backward string's fingers wider by 0..8 %, every diode's R and C
changing together; `asym_fail.csv`): the 4x4 at 4.4 % at ff (-40 C) and beyond 8 % at tt and
ss; the 3x3 beyond 8 % at every corner. The drawn strings sit twenty times inside the 4x4's
limit. hd2_hd3 on the extracted view: 4x4 33.66 / 39.65 / 30.24 dB (tt / ss / ff; schematic
34.40 / 40.50 / 30.92), 3x3 48.71 / 52.36 / 47.79 dB (schematic 49.41 / 53.11 / 48.37): the
wiring costs 0.6..0.9 dB at every corner alike, which the strings' difference does not explain
(about 0.2 % against 4.4 %); the likelier cause is the series resistance and capacitance the
wiring adds to both strings alike (not separated by a run of its own; the 4x4 at ff keeps
0.24 dB). The datasheets carry these figures (section
'Harmonics and the strings' asymmetry').

**Strap variants** (4x4, the extraction as now, strips as now unless noted):

| plan | R_fwd (ohm) | C_ak (fF) | R + 0.028 C | cpad_2g4 ss | hbm_peak ff |
|---|---|---|---|---|---|
| the old plan: 3.41 um, one via row (strips as now) | 2.177 | 35.3 | 3.17 | 189.1 | 12.36 |
| 4.23 um, one row | 1.873 | 37.5 | 2.92 | 190.6 | 12.29 |
| **4.23 um, two rows (drawn)** | **1.431** | **40.7** | **2.57** | **192.5** | **12.17** |
| 4.64 um, two rows | 1.328 | 42.8 | 2.52 | 194.0 | 12.13 |
| 5.05 um, two rows | 1.270 | 46.2 | 2.56 | 196.3 | 12.12 |
| 3+3 straps 2.27 um, Metal1 0.34 um, two rows | 1.618 | 37.7 | 2.67 | 190.6 | 12.20 |
| straps from Metal2 (no Via2), 4.23 um, two rows | 1.156 | 45.9 | 2.44 | 199.1 | 12.08 |
| 2+2 straps 2.27 um on Metal3..Metal5, two rows | 2.094 | 36.2 | 3.11 | 188.4 | 12.38 |
**Bench run time** (4x4, one bench and corner, short form, STACKPAD_JOBS=1, the base
commit's flow and this one alternated twice on the 8-core machine with a load of about 2.5
from other work): extracted `stack_hbm` at ff 31.7 / 31.1 s before, 27.8 / 29.5 s now;
extracted `stack_sp` at ss 2.1 / 2.2 s before, 2.0 / 1.7 s now. Extracted view: 64 spd_pn,
8 tubs, 585 resistors, 26 capacitors (before: 64, 8, 664, 25). Cutting the devices as well
(256 spd_pn) had made stack_hbm 4 x slower; so did the via-array cuts before the network
reduction (1594 resistors: 91 s).

**Calibration cells** (how the Magic figures above were found; not in the flow): single
diodes with one n+ stripe 0.36..23.98 um long under a wide Metal1, and Via1 tiles of 1..20
cuts between wide Metal1 and Metal2, R extracted (`extresist tolerance 0`) between the
label and the device terminal: n+ tap contacts 34.6 / 11.56 / 5.78 / 2.04 / 1.02 / 0.496
ohm for 1 / 3 / 6 / 17 / 35 / 70 drawn cuts (34 ohm per cut); Via1 9.0 / 4.5 / 3.0 / 1.44
ohm for 1 / 2 / 3 / 6 cuts, and about 10 % more cuts than drawn for rows of 8..11 and 2 x
10 (Magic's count from the area is a little generous there: the extracted crossing R is a
few per cent low).

## Guard ring

A closed p+ substrate-tap ring (p+ Activ 0.80 um, a contact row all round, Metal1 over
it) around every stack, tied to SUB (the SUB pin is on the ring's Metal1). It is drawn as
Magic's `ptap` type, which Magic writes as p+ Activ + pSD + the kit's Substrate marker (40/0):
the kit's substrate tie `ptap1`, which the kit's KLayout LVS extracts as a device between the
ring's metal (TIE) and the substrate (WELL) once a `sub!` text (TEXT 63/0) touches the marker
(section "Kit LVS"; Magic has no layer that writes TEXT 63/0, so the GDS step
`::sp::kitlvs::tie_labels`, `layout/tie_labels.py`, adds it to every Substrate polygon of every
cell of the GDS the flow writes: the stacks and the central block). Magic's extraction (its
default style, the one the flow uses) treats `ptap` as substrate like `psd`: the extracted view
and netgen's LVS netlist are unchanged (checked: identical to the `psd` ring's); DRC clean on
both decks. The latch-up rules
of the kit (LU.a..LU.d1) ask for no n-well ring here (LU.a: every p+ within 20 um of an n-well
tie - the n+ stripes are 0.30 um away; the I/O guidelines' double rings concern MOS output
buffers), so the stack cell has none; the central block puts a double ring (n-well ring on VDD,
p+ ring on VSS) round it, between the stack and the clamp's trigger (section "Central
block").

### The guard-ring check (issue 21 item 2)

`tclsh stackpad guard TARGET` (a stack description, `clamp`, `dcpad`, `mux` or `central`;
`::sp::layout::guard`, `layout/guardring.py`, KLayout). Each block's ring specs are one table,
`::sp::layout::RINGS` in `lib/layout.tcl` (`TYPE:NET:WHAT[:NAME]`: `p` a p+ substrate-tap ring,
`n` an n+ ring in NWell; `NET` the pin whose net it must be on; `WHAT` what it must enclose:
`nwell`, `diff`, `ndiff` (nMOS source/drain), `pdiff` (p+ in NWell), `@CELL` for one cell's
shapes, `=P1+P2` for the diffusions on the net of pin P1 or P2: the mux's switches, tied to its
pads A and B, and not its gate drivers). For every ring of a spec (a block may have several:
the clamp has one per MOS) it proves, one `RESULT` line per item, a `RESULT fail BLOCK ring
SPEC at BOX: ITEM: why` line per failure:

- **closed**: every shape of `WHAT` lies in the hole of a closed ring of the tap type. A tap
  polygon that would enclose them but has no hole is named with its gap (the part of its
  bounding frame the tap leaves open): `closed: not closed: a gap in the p+ tap at (x1, y1)-(x2,
  y2) um`.
- **contacts**, along the ring's own length: every Cont inside the ring's tap and under Metal1
  is projected onto the ring's centre line (its outer edge moved in by half its width, the width
  from the ring's area and perimeters); the longest spacing between two neighbouring contacts
  along that line, centre to centre, must not exceed the pitch, **6 um**, and the failure names
  it and where it runs: `contacts: 93.16 um of ring without a contact (longest spacing along the
  ring, centre to centre) from (-1.90, -87.38) to (-1.90, 5.78) um; pitch 6.00 um` (the 4x4 with
  its left side's contacts removed). (Before, a ring whose every point lay within 3 um of any
  contact, in or beside the ring, in any direction, passed.)
- **metal1**: Metal1 covers the whole ring.
- **net**: KLayout extracts the block's netlist from the drawn conductors only (Activ without
  GatPoly, so a MOS channel joins nothing; Cont, Metal1..TopMetal2 and their vias); no text is
  attached to it, so a label neither joins nor names a net. The top cell's pins (its own texts
  on the metals' text layers; a subcell's labels are not the block's pins) are each probed on
  their metal; the ring's net must be the net of the pin `NET` and of no other pin: `net: the
  ring is on the net of RET, SUB: tied to RET besides SUB`, or `net: the ring reaches no pin of
  central through drawn conductors (expected VSS)`. In a stack the SUB pin is the ring's own
  Metal1 (the cell's substrate terminal is its ring; the line says `pin SUB on the ring
  itself`): there the check proves that no other pin shares its net; in the central block the
  stack's SUB label is inside cell `s4x4`, no pin of the block, and the stack's ring must reach
  the block's VSS pin through the Metal2 bridges (with `central_layout -fault nosub` it does
  not: `reaches no pin`).

A check that cannot run fails with its own line and never passes: no GDS (`RESULT error s4x4:
no GDS file ...`), a GDS KLayout cannot read (`cannot read the GDS ...: Unexpected
end-of-file ...`), a ring spec or pitch that does not parse, KLayout exiting with an error, or a
run without its `RESULT guard` verdict line.

**The pitch, 6 um.** The kit's latch-up rules (SG13G2 layout rules rev 0.4, section 7.2.2)
let a substrate or n-well tie extend at most 6 um beyond a contact (LU.c1, LU.d1, LU.c, LU.d);
the kit's maximal deck, which the flow's full DRC runs, checks them, and they pass a stretch of
up to 12 um between two contacts. The check asks for half of that: no point of a ring farther
than 3 um from a contact along the ring, so a ring stays a low-resistance collector all round
and a contact row with a side missing cannot hide behind the deck's figure. What the generators
draw is far inside it: contact rows without a break except at the corners, longest spacing
0.34 um on the stacks' rings (the 4x4: 884 contacts over 299.92 um of ring), the DC pad's and
the central block's double ring, 0.57..0.68 um on the clamp's six rings (their corners, where the
side rows stop 0.67 um short of the outer edge), 0.38 and 0.42 um on the mux slice's two;
measured by the check (`tclsh stackpad guard tests/cases/stacks/s4x4.stack`, `clamp_layout
-drc 0`, `dcpad_layout -drc 0`, `central_layout -drc 0`, `mux_layout`; working tree on top of
4c496bf). The edge: contacts left out over 5.0 um of the 4x4's left side give a spacing of
5.44 um (passes), over 5.5 um 6.12 um (fails); the cuts sit on a 0.34 um grid
(`layout-ring-pitch-edge`, same tree).

**Where it runs.** Every block that draws a ring, in its sign-off: the stacks (`signoff`, its
`guard` step; `stackpad guard`), the clamp (`clamp_layout`: `guard` and `guard_item` lines of
`signoff.txt`; `clamp_signoff` requires a `guard` line reading pass), the DC pad
(`dcpad_layout`), the mux slice (`mux_layout`: spec `p:VSS:ndiff=A+B n:VDD:pdiff=A+B`, its
two rings drawn for issue 21 item 2, docs/mux-review.md), the central block (`central_layout`: the n-well ring on VDD and the p+ ring on VSS round
the stack, and the stack's own ring, which must reach VSS). A failed ring fails the block's
layout sign-off. The scan register draws no ring (one row between a p-tap rail and an n-tap
rail, LU.a/LU.b by the full DRC deck): `stackpad guard scan` says so and fails. Its scan-out
buffer drives the SO pad, and the layout rules' 7.2.1 ask for rings round MOS tied to a pad;
the row plan (the nMOS strip 0.45 um above the p-tap rail, the n-well 0.65 um above the widest
nMOS) leaves no room for one: the buffer would have to be drawn as a block of its own
(spec/open.tsv `part.guard.proof`).

**Planted rings** (Magic scripts under `tests/faults/`, each run inside Magic on a copy of the
drawn cell in the test's own build folder, the copy's GDS written again; `tests/common.tcl`
`plant_cell`): `ring_gap.tcl` (a 2 um gap across the ring's left side: the 4x4,
`layout-ring-gap`, MB's ring in the clamp, `clamp-layout-ring-gap`, and the mux's nMOS ring,
`mux-ring-gap`), `ring_nocont.tcl` (the left side's contacts removed, tap and Metal1 left:
`layout-ring-nocont`; over 5.0 and 5.5 um: `layout-ring-pitch-edge`), `ring_wrongnet.tcl` (the
4x4's ring tied to RET by a via stack under the RET joint: `layout-ring-wrongnet`); a GDS cut
short and none: `layout-ring-input` (`tests/layout_stack.test`, `tests/clamp_layout.test`,
`tests/mux_layout.test`). Each test asserts its own failure line.

## DRC

`stackpad drc`: the kit's KLayout deck `run_drc.py` in its full form: main rules + extra
(maximal) rules + `--antenna`, `--no_density` (density and fill wait for the tile), run
with `build/venv` python (or `/opt/eda/bin/python`) as one process with one KLayout thread
(`--mp=1 --density_thr=1`: the decks' `threads()` otherwise takes every core; the maximal deck
has hung for 28 min on 8 cores); the violations are counted in the result
database (`*.lyrdb`) and the log must show that the maximal and antenna parts ran. Magic DRC
(`drc check`, the kit's Magic deck) runs beside it. The 4x4, 12x12 and 16x16 are clean on
both.

## LVS: SENSE and PAD

In the schematic PAD and SENSE are one node except for the force metal (`Rforce PAD SENSE
0.033`). The layout draws that force metal as a TopMetal1 strap marked as a metal resistor
(Magic type `rm6`, GDS TopMetal1 + its resistor marker), `FORCE_W` = 4 um wide and RFORCE /
18 mOhm/sq = 1.83 squares long, 7.335 um on the 5 nm grid (`::sp::netlist::force_l`, one
source for the generator and the kit's LVS form). Magic extracts it as a resistor PAD-SENSE of 0.033 ohm, so PAD and SENSE
are two nets in both netlists and netgen compares them pin by pin; the SENSE tap leaves the
top strip on the SENSE side of the marker.

The LVS schematic is `::sp::netlist::stack d lvs` (`tclsh stackpad netlist` gives the
simulation form): the same subcircuit with each diode written as `fingers` kit `dpantenna`
devices (w = finger_w, l = finger_l). Magic's deck has no device for the n-well/p-substrate
junction, so the LVS netlist has none either: SUB connects to the guard ring only, and netgen
reports it as a disconnected pin on both sides (matched). The ring check above proves the ring;
the kit's LVS (below) compares SUB through the ring's substrate tie `ptap1`. netgen exits 0 whatever the result: `comp.out` is judged - the final verdict must be
"Circuits match uniquely", and property errors, pin-list changes and black boxes of any cell
that is not a kit device are failures.

## Extracted view

`stackpad pex` runs Magic's extraction with R and C (`extract all`, `extresist`,
`ext2spice extresist on`) on a copy of the drawn cell (edited for extresist as section
"Wiring and extraction (issue 15)" says: contact rows and via arrays cut into pieces,
internal node names on the straps, n-well tie contacts at 17 ohm per cut, the network
reduced exactly) and writes
`build/stacks/<name>/<name>.ext.spice`, the subcircuit `<name> PAD SENSE RET SUB` that
`-view extracted` includes. What is done to Magic's output, and why:
- **p+ fingers**: each extracted `dpantenna` becomes `spd_pn nf=1 w l` (new in
  `models/stackpad.lib`: the p+/n-well half of `spd_pnw`, section esd = `diodevdd_mod`,
  section leak = `dpantenna`), on its own node of the extracted metal network.
- **n-well tubs**: Magic's deck has no n-well/p-substrate device and no n-well capacitance
  (the tech file leaves it "TBD"), so without help the tub junctions would be missing from the
  extracted simulation. Every tub gets `spd_nw` (the other half of `spd_pnw`: `dsub_2kv_mod`
  area/perimeter in esd, `ddnwpsub` w/l in leak) with the drawn tub size, on the tub's cathode
  node (Magic's name for it, following a merge when a short joined two tubs).
- **capacitances**: from the plain extraction (shielding by lower layers and coupling between
  nets included), lumped at each net's root node of the resistor network. extresist's own
  per-node capacitances ignore shielding (every metal of a stack counted to the substrate:
  172 fF per internal node of the 4x4 against 5-8 fF) and are not used.
- **substrate**: Magic's substrate resistor network (3 kohm/sq p-well) is merged into the
  SUB pin: the tile's substrate is tied by the guard ring.
- **force metal**: extresist segfaults on metal-resistor devices (magic issue #528, this is
  8.3.629). The copy that extresist sees has the rm6 segment cut; the resistor the plain
  extraction gives it (0.033 ohm) is put back between PAD and the SENSE-net node nearest to
  where it joins the strip.
- **metal resistors in the leakage view**: milliohm resistors next to fA junction currents
  cannot meet `abstol=1e-18` in double precision (3.3 V x 2e-16 / 0.01 ohm = 7e-14 A; the
  leakage deck does not converge). The resistors are written `{max(value, spd_rmin)} ac=value`
  with `spd_rmin` = 0 in section esd and 100 kohm in section leak, where the resolution is 7e-21 A
  per resistor (10 kohm until issue 15's extraction put a few hundred resistors on a series node of
  the 12x12 and 16x16: the -40 C operating point then had no solution; models/stackpad.lib) and
  the 110 nA of 15 tubs at 125 C drop at most 11 mV across one floored resistor. Section rf (the S-parameter bench) sets
  10 ohm for the operating point only; its AC analysis uses the extracted values (`ac=`; design
  review f: the extracted long strings' operating point otherwise depended on Magic's element
  order).

## Kit LVS (issue 13)

Every layout sign-off runs two LVS: netgen (above) and the kit's KLayout LVS,
`libs.tech/klayout/tech/lvs/run_lvs.py`, on the GDS the flow writes. A block's sign-off fails
when either fails. One call per block, `::sp::kitlvs::check DIR GDS TOP NETLIST ?options?`
(`lib/kitlvs.tcl`): the stack (`stackpad lvs`, `signoff`), the clamp (`clamp_layout`), the
central block (`central_layout`), the mux slice and the scan register (`mux_layout`,
`scan_layout`); a new block (the DC pad) is one more call with its GDS and the netlist it gives
netgen.

**Run.** `run_lvs.py --layout=GDS --netlist=<dir>/kit_lvs/TOP.cdl --topcell=TOP
--run_dir=<dir>/kit_lvs --run_mode=deep --no_series_res --no_parallel_res` with the
`build/venv` python (it imports `klayout.db`; the deck itself runs as `klayout -b -r
sg13g2.lvs`, HOME and KLAYOUT_HOME private as for every tool). `--no_series_res
--no_parallel_res` (the README's switches for resistors only) keep every drawn resistor
segment a device of its own, compared with its schematic line one by one as netgen does (the
clamp draws its trigger resistor as the schematic's sixteen segments); MOS fingers and diodes
are still combined (parallel W, area and perimeter add). Threads: run_lvs.py has no thread
switch and the deck sets none (no `threads()` in `sg13g2.lvs` or its rule decks), so KLayout's
LVS engine runs one thread: measured 99-100 % of one core on every block (`/usr/bin/time`).

**Netlist view.** The kit's deck reads a kit device only as a SPICE element with the kit's
model name (`M`, `R`, `C`, `D`; `rule_decks/globals.lvs` PREFIX_MAP); our netlists give kit
devices as `X` instances, which it would read as subcircuits without a definition, empty black
boxes. `::sp::kitlvs::convert` writes the kit form from the same text netgen reads (the stack's
`::sp::netlist::stack d lvs`, `clamp/clamp.spice`, `mux/mux.spice` via `::sp::mux::netlist`,
`scan/scan.spice` + `::sp::scan::netlist`, `layout/central.spice`), at every run, to
`<dir>/kit_lvs/TOP.cdl`: each `X` line whose model is a kit device (sg13_hv/lv_nmos/pmos,
dpantenna, dantenna, rhigh, rppd, rsil, cap_cmim, ptap1, ntap1) becomes the element of that
device with the same nodes, model and parameters (`XMB ... sg13_hv_nmos w=2000u l=0.45u
ng=100` -> `MMB ...`; `tests/kit_lvs.test` checks that the two forms hold the same devices);
other `X` lines stay subcircuit instances. Only two things are added, both devices only the
kit's deck extracts:
- the stack's force metal `Rforce`: Magic gives it as a plain resistor value, the kit's deck as
  `res_topmetal1` with its drawn `w` and `l` (`-metal {Rforce {res_topmetal1 4.00 7.335}}`);
  a plain resistor without such an entry is refused;
- the stack's guard ring as the kit's substrate tie, `ptap1` between SUB (TIE) and the
  substrate `sub!` (WELL), with the drawn ring's area and perimeter from the generator's ring
  box (`::sp::layout::ring_tie`; the tie's size is the layout's, what LVS checks is what it
  connects; its A/P are compared as the kit compares them).
The central block is written flat (`-flat central`): the stack's substrate body is the block's
substrate, which the clamp's p+ taps tie to VSS, so the global `sub!` is VSS there (`-global
{sub! VSS}`), and KLayout's `align` flattens the layout's stack and clamp cells to match
(hierarchically the layout's `s4x4` gets the substrate as a fifth pin, which the stack's
four-pin subcircuit does not have).

**Verdict.** run_lvs.py exits 0 when the netlists do not match. The verdict is the deck's own
line in its log `<dir>/kit_lvs/<gds>.log` ("Congratulations! Netlists match." or "ERROR :
Netlists don't match"; neither = "the deck gave no verdict"), which must agree with
run_lvs.py's summary (`| Status | PASS |`) and its exit code; what differs is read from the LVS
database `<gds>.lvsdb` with KLayout's cross-reference (`layout/kit_lvs_report.py`), one line
per circuit, pin, net, device or subcircuit pair that is not a match, devices with their class,
name and parameters (after KLayout combined the fingers). Messages (stdout of `stackpad lvs`,
`kit_lvs.txt` and the block's `signoff.txt`):

```
kit LVS s4x4: match (run_lvs.py --run_mode=deep, 5.2 s, <dir>/kit_lvs)
kit LVS tiny: FAIL (run_lvs.py --run_mode=deep, 5.6 s, <dir>/kit_lvs)
  netlists don't match
  device parameters differ: tiny: layout dpantenna $3 (A=15.12 P=26.52 m=7) | schematic DPANTENNA F1_2_1 (A=15.12 P=26.52 m=8)
kit_lvs	match|FAIL	<secs> s	<dir>          (signoff.txt, then:)
kit_lvs_matched	cap_cmim 1, sg13_hv_nmos 3, sg13_hv_pmos 3
kit_lvs_problem	device mismatch: clamp: layout - | schematic RHIGH RG (w=0.5 l=34 ps=0 b=0 m=1)
```

(`layout -` / `schematic -`: no counterpart; schematic names are upper case, KLayout's reader's.)
`stackpad lvs` ends with `LVS failed (netgen)`, `(kit)`, `(port order)` or the failing terms
joined by `and` (issue 42: the port order is the third term, README "The LVS verdict has three
terms"). A kit LVS difference names the primary parameters that differ with both values
(`W layout 2000 schematic 2020.5 (+1.025 %)`); where changed sizes leave devices unpaired (KLayout
pairs by connections and parameters), each unpaired schematic device is printed beside the
unpaired layout device of its class whose parameters are nearest (`device mismatch, nearest
unpaired layout device: ...`). netgen's
property errors now name the devices too (`property error: layout sg13_hv_nmos:0 vs. schematic
sg13_hv_nmos:MB: w circuit1: 0.0018 circuit2: 0.002 (delta=10.5%, cutoff=1%)`).

**No difference is waived.** Both LVS runs must match in every sign-off. The clamp's 21 rhigh,
which the kit's deck recognises only under nSD and EXTBlock (`rule_decks/res_derivations.lvs`:
`polyres_drw & extblock & psd & nsd & salblock`), match since the GDS step of "Resistors as
fabricated" draws those layers; its planted fault `rnolayers` shows the kit's LVS naming the
resistor left without them (`device mismatch: clamp: layout - | schematic RHIGH R16 (w=0.5
l=20 ...)`).

**Results** (`--run_mode=deep`, one thread, run_lvs.py's wall time incl. KLayout's start):

| block | kit LVS | matched (after combining fingers) | time |
|---|---|---|---|
| s4x4 | match | 8 dpantenna (m=8 each), res_topmetal1, ptap1; pins PAD SENSE RET SUB | 5.2 s |
| s12x12 / s16x16 | match | as the 4x4 | 7.1 / 8.0 s |
| tiny | match | | 5.5 s |
| mux slice sp_mux | match | 3 hv nMOS, 3 hv pMOS | 4.9 s |
| scan register sp_scan8 | match | 162 hv nMOS, 162 hv pMOS (summed over its cells) | 5.6 s |
| clamp | match | 3 hv nMOS (MB 2000 um, MN2, MN3), 3 hv pMOS, the MIM cap, 21 rhigh (16 x 20 um, RG 34 um, RN1..4 42 um) | 6.3 s |
| central | match | the 8 stack diodes, force metal, two ring ties ptap1 (the stack's ring and the block's outer p+ ring, TIE = WELL = VSS), the clamp's MOS, cap and 21 rhigh | 8.8 s |
| dcpad | match | 10 dpantenna 25 x 1.26 um (combined), 1 dantenna 200 x 1.26 um | 7.1 s |

**The central block's SUB tie is compared.** The ring's `ptap1` has its TIE on the stack's SUB
(the ring's metal) and its WELL on the substrate, which is VSS through the clamp's taps and the
block's outer p+ ring; the schematic (`central.spice`: the stack's SUB on VSS) gives it VSS on
both. With the Metal2 bridges from the stack's ring onto the outer ring left out (planted fault
`nosub`, `tests/faults/central_nosub.tcl` on a copy of the tree), the ring's metal is a net of its own: `kit_lvs_problem	device
mismatch: central: layout ptap1 $10 (A=239.936 P=599.84) | schematic -`, `net mismatch:
central: layout $3.SUB | schematic -` (and, with the outer ring's tie a second ptap1 on VSS
since issue 31, the schematic's `XSTK.RING` paired with that one: `device parameters differ:
... layout ptap1 $11 (A=339.12 P=678.24) | schematic PTAP1 XSTK.RING (A=239.936 P=599.84)`);
the sign-off fails. netgen still matches (below). (Before issue 31, with one ring: `device
mismatch: central: layout ptap1 $10 (A=249.536 P=623.84) | schematic PTAP1 XSTK.RING
(A=249.536 P=623.84)`.)

**Where netgen and the kit disagree, and why:**
- *The SUB tie* (central `nosub`, and the stack's former `noring` switch, replaced by the
  ring edit scripts above): Magic's extraction (default
  style) puts every p+ tap and the substrate on one node, so netgen sees the ring and VSS as one
  net whether the metal tie is there or not, and a stack without its ring still has SUB on the
  substrate: netgen matches both. The kit's deck extracts the ring as `ptap1` (TIE and WELL
  separate) and fails both: `nosub` as above, `noring` (when it was a switch) with `device
  mismatch: tiny: layout - | schematic PTAP1 RING`. (Magic's `ngspice(lvs)` extraction style would extract `ptap1` too, but
  it also changes how every other kit device is written; not used.)
- *rhigh* (clamp, central): Magic recognises rhigh by its own `xres` type and netgen matches
  all 21; the kit's deck needs nSD and EXTBlock in the GDS (open, above).
- *A mis-sized finger* (the planted `size`, below): netgen merges the diode's parallel fingers
  and reports their summed `w`; the kit's deck combines equal parallel fingers first, so it
  reports the diode with one finger fewer (`m=7` against `m=8`) and the short finger as a layout
  device of its own.
- *Tolerances*: netgen compares w and l of every device within 1 % (the kit's netgen setup);
  the kit's deck compares diode A and P within 1 % (`EnDiode`), MOS W and L and the tie's A and
  P as KLayout's default (exact within rounding), metal resistors by w and l (Magic's netgen
  form by the value 0.033 ohm). The bigfet fault (10 % of MB's width) fails both.

## Planted faults (tests/layout_stack.test)

The short, open, spacing and size faults are not in the generator (issue 45; issue 21 item 3):
each is a Magic Tcl edit script under `tests/faults/` (`layout_short.tcl`, `layout_open.tcl`,
`layout_spacing.tcl`, `layout_size.tcl`; their first lines say DELIBERATE TEST BUG and which
check must catch it) that the test runs on a copy of the drawn cell in a build folder of its
own (`plant_layout`, tests/common.tcl): the cell's `.mag` and the generator's info
`<name>.layout.tcl` are copied from the layout the test drew for its clean checks, Magic loads
the copy, the script edits it, the cell is saved and its GDS written again, the flow's GDS step
runs (`::sp::layout::gds_step`: the ring's `sub!` text, the rhigh layers), and `stackpad lvs`
or `stackpad drc` judges that build folder. A script finds what it edits from the generator's
info, not from coordinates of its own: `fingers` (per diode, F1_2 = forward string 1, second
diode: its anode and cathode nets and the rectangles of its p+ stripes and Metal1 fingers) and
`straps` (every vertical strap: net, box, metals); one that does not find its feature (or finds
another net where it would cut or bridge) fails, and nothing is judged. Each runs on the 4x4
(the product stack, RF1 of tile/tile.plan) and on tiny. The Magic round trip alone (load, save,
GDS write, GDS step, no edit) gave a GDS equal to the generator's for both cells (KLayout's
LayoutDiff, run once by hand). The ring faults are Magic edit scripts on a copy of the drawn cell too
(`ring_gap.tcl`, `ring_nocont.tcl`, `ring_wrongnet.tcl`; section "The guard-ring check").

| fault (script and arguments) | the edit | caught by | tests |
|---|---|---|---|
| short (`layout_short.tcl F1_2`) | a Metal3 bar, 1 um high, across the middle of F1_2 from its first to its last strap: anode straps (f1_1) and cathode straps (f1_2 on the 4x4, RET on tiny) on one net | Both LVS runs fail; the diode census names F1_2 in each (below). netgen names the merged nets: on the 4x4 `net mismatch: layout w_0_n7980# \| schematic f1_2` and `layout - \| schematic f1_1`; on tiny `layout - \| schematic f1_1` (f1_1 merged into the pin RET: netgen's pin matching fails too). The kit names a net of the other string, picked by symmetry (`layout - \| schematic B1_3` on the 4x4, `B1_1` on tiny). 4x4 extracted (the run timed below): hd2_hd3 4.04 / 6.29 / 2.37 dB and rl_5g 14.09 / 13.44 / 14.58 dB at tt / ss / ff break at every corner, cpad_2g4 256.8 / 277.7 / 242.0 fF rises above the intact stack's listed figure (which already fails with the rows' `ddnwpsub` tubs, design review i) | `layout-fault-short` (4x4), `layout-fault-short-tiny` |
| open (`layout_open.tcl f1_1`) | both straps of node f1_1 cut over 1 um (Metal3 to the top strap metal and their vias erased) in the middle of the gap between F1_1 and F1_2 | Both LVS runs fail, and both name f1_1: netgen `net mismatch: layout w_0_n3748# \| schematic f1_1` and the cut-off part `layout a_224_n7724# \| schematic -`; the kit `net mismatch: s4x4: layout $12 \| schematic F1_1` (`$7` on tiny) and the diode on the cut-off part, `device mismatch: ... \| schematic DPANTENNA F1_2_1`. No diode census line (no diode is missing or shorted) | `layout-fault-open` (tiny), `layout-fault-open-4x4` |
| spacing (`layout_spacing.tcl F1_2 0.12`) | the Metal1 of F1_2's first p+ finger widened to 0.12 um from the Metal1 of the n+ finger above it (M1.b: 0.18 um), over the widest stretch of the finger 0.5 um clear of the cathode net's straps (6.33 um on the 4x4, 2.845 um on tiny) | The kit's full KLayout deck (main + extra rules + antenna): 1 error, `M1.b: 1`, no other rule; Magic's deck: `Metal1 spacing < 0.18 (M1.b): 4`, `... spacing to unrelated m1 < 0.22 (M1.e): 2`. Each deck is run alone (`drc -deck magic`, `drc -deck full`); the full deck runs once on the 4x4's copy | `layout-fault-spacing` (tiny), `layout-fault-spacing-4x4` |
| size (`layout_size.tcl F1_2 0.8`) | F1_2's first p+ stripe and its contact cut back to 80 % of the finger's length (18.495 of 23.12 um on the 4x4, 9.6 of 12 um on tiny); its Metal1 keeps the drawn length | netgen names the diode and its w (netgen merges the parallel fingers and compares their summed w; l is unchanged and not reported): `property error: layout dpantenna:19 vs. schematic dpantenna:F1_2_1: w circuit1: 0.000180335 circuit2: 0.00018496 (delta=2.53%, cutoff=1%)` (7 x 23.12 + 18.495 um against 8 x 23.12 um). The kit's deck compares a diode by A, P and m (it has no W or L for it): on the 4x4 `device parameters differ: s4x4: layout dpantenna $5 (A=23.3037 P=39.51 m=1) \| schematic DPANTENNA F1_2_1 (A=29.1312 P=48.76 m=8)` and the other seven fingers unpaired, `layout dpantenna $7 (A=29.1312 P=48.76 m=7) \| schematic -`; on tiny it pairs the other way round (F1_2_1 against the seven fingers, `m=7`; the short finger `A=12.096 P=21.72 m=1` unpaired); the census says F1_2 has 7 finger(s) in the kit's netlist. The tests compute each figure from the copy's geometry (the info's stripe, the planted end) | `layout-fault-size` (tiny), `layout-fault-size-4x4` |
| ring (`ring_gap.tcl`, `ring_nocont.tcl`, `ring_wrongnet.tcl`) | the ring with a gap, one side without contacts, tied to RET (section "The guard-ring check") | the guard-ring check, each on its own item and line | tests/layout_stack.test layout-ring-* |

netgen's unmatched nets come from the `NET mismatches` tables of its comp.out
(`::sp::layout::net_mismatches`, read by `judge_comp`): each row that names a net on either
side is listed among netgen's problems as `net mismatch: layout A | schematic B` (`-` for
"no matching net"), in the form of the kit's lines.

`tiny` = `tests/cases/layout/tiny.stack` (2 diodes per string, 8 fingers of 12 um: small
and fast; 12 um is about the shortest finger the HBM rule can strap). The whole file took
237 s alone and 191 s beside cannot_run.test, with STACKPAD_JOBS=2 on 2 cores (`TESTS=...
tclsh tests/all.tcl`); 213 s alone before, with the generator's switches and the open, spacing
and size faults on tiny only.

**Which diode (issue 30).** A shorted series diode merges two nets, and both LVS tools then
report nets and, in a string of identical diodes, a device their matchers pick by symmetry:
netgen names the merged nets f1_1/f1_2, the kit's deck a missing `DPANTENNA B1_4_1` of the
other string. On a mismatch `::sp::layout::diode_census` (lib/layout.tcl) names the diode from
each tool's own layout netlist against the generator's diode boxes (`info` keys `diodes`,
`tubs`, `rules pitch`): Magic's `.ext` (netgen's side) keeps every finger with its place and its
two nets, and F1_2's eight fingers have anode and cathode on one net; the kit's `.lvsdb` keeps
every combined device with its place, and none lies in F1_2's box (the deck drops a device whose
terminals are one net). The lines end the problems of each run:

    diode F1_2 (8 fingers, drawn at x 1.12..24.24, y -39.28..-21.52 um): 8 finger(s) with anode and cathode on one net (w_0_n7980#) in Magic's layout netlist (shorted)
    diode F1_2 (8 fingers, drawn at x 1.12..24.24, y -39.28..-21.52 um): no device in the kit's layout netlist (missing: shorted or not drawn)

A box with fewer fingers than drawn is named too (`N finger(s) in ...`).

## Planted faults on the blocks (issue 45 item 2)

The short, open, spacing and size faults of the other signed-off blocks are Magic edit scripts
too (`tests/faults/block_short.tcl`, `block_open.tcl`, `block_spacing.tcl GAP`,
`scan_size.tcl FRACTION`, with the helpers of `tests/fault_cell.tcl`), each run on a copy of
the layout folder its test file drew for its clean checks (`plant_block`, tests/common.tcl: the
copy in a build folder of its own, the script inside Magic there, the cell saved and its GDS
written again, then the rhigh layers and, for the central block, the rings' `sub!` texts, as
the flows add them). The copy's `stackpad lvs BLOCK` judges it (Magic extracts the edited cell
again: `::sp::layout::block_lvs`; before, the clamp's, the mux slice's and the register's LVS
read the netlist their layout command had written, and netgen matched the clamp with a short
in it), or both DRC decks (`block_drc`: `::sp::layout::drc_magic`, `::sp::layout::drc_klayout`,
the kit's full deck once per block). Each script finds its feature in the generator's info,
whose keys were added for it without changing the drawing (the GDS of the clamp, the DC pad,
the mux slice, the register and the central block as before but for the dates in its header;
Magic's `.mag` the same but for its timestamp): the clamp's `tracks` and `drops`, the DC pad's
`xdn_metal`, `tap_bar`, `pad_strip` and `anode_y1`, the mux slice's `nmos`, `pmos`, `yd`,
`strap_w`, `astrap_y`, `bstrap_y`, `abus` and `bbus`, the register's `routes`, `gates` (the row
cells' gate log `::mxl::gates`), `track0` and `tpitch`; the central block's own `pring`,
`nring` and `sub_bridges`. A script that does not find its feature, or finds metal of another
net where it would bridge, widen or cut, fails, and nothing is judged. What the tools said
(the runs of the three test files, `taskset -c 2-5`):

| block, fault | the edit | what fails, in the tools' words | test |
|---|---|---|---|
| clamp, short | a Metal3 bar from N2's track to G's (MP3/MN3's input to its output) | netgen `net mismatch: layout - \| schematic G`, `layout N2 \| schematic N2`; the kit `layout G,N2 \| schematic N2`, `layout - \| schematic G` | clamp_layout.test `clamp-layout-fault-short` |
| clamp, open | G's Metal3 track cut over 1 um between its last two drops (the last one MB's gate) | netgen `net mismatch: layout G \| schematic G` and the cut-off part `layout a_23185_3000# \| schematic -`; the kit `layout G \| schematic G` and `device mismatch: ... \| schematic sg13_hv_nmos MB` | `clamp-layout-fault-open` |
| clamp, spacing | N1's Metal3 track widened over 1 um to 0.12 um from N2's | the kit's deck `M3.b: 1`, no other rule; Magic `Metal3 spacing < 0.21 (M3.b)` | `clamp-layout-fault-spacing` |
| central block, short | a Metal1 bar across the gap from the outer p+ ring (VSS) to the n-well ring (VDD), left side | netgen `net mismatch: layout - \| schematic VDD`, `layout VSS \| schematic VSS`; the kit `layout VDD,VSS \| schematic VDD`; the port order fails (the layout has no pin VDD left) | `central-layout-fault-short` |
| central block, spacing | the n-well ring's Metal1 widened out over 1 um to 0.12 um from the p+ ring's | the kit's deck `M1.b: 2`, no other rule; Magic `Metal1 spacing < 0.18 (M1.b)` | `central-layout-fault-spacing` |
| DC pad, short | a Metal2 bar from XDN's metal column (PAD) to the inner tap's metal (VSS) | netgen `net mismatch: layout - \| schematic PAD`, `layout VSS \| schematic VSS`; the kit `layout PAD,VSS \| schematic PAD` and `device mismatch: dcpad: layout - \| schematic DANTENNA DN_1` | dcpad_layout.test `dcpad-layout-fault-short` |
| DC pad, open | the PAD strip (TopMetal1, 200 um wide) cut over 1 um between XDN's column and XDP's anode blocks | netgen `net mismatch: layout PAD \| schematic PAD` and `layout a_450_450# \| schematic -`; the kit `layout $2 \| schematic PAD`, `layout PAD \| schematic -` | `dcpad-layout-fault-open` |
| DC pad, spacing | XDN's Metal2 widened over 1 um to 0.12 um from the inner tap's | the kit's deck `M2.b: 1`, no other rule; Magic `Metal2 spacing < 0.21 (M2.b)` | `dcpad-layout-fault-spacing` |
| mux slice, short | a Metal1 bar across the nMOS switch's middle A strap and the B strap right of it | netgen `net mismatch: layout - \| schematic A`, `layout B \| schematic B`; the kit `layout A,B \| schematic -`, `layout - \| schematic A`, `layout - \| schematic B` | mux_layout.test `mux-layout-fault-short` |
| mux slice, open | the A bus (Metal2..Metal4, vias) cut over 1 um between the nMOS's last A strap and the pMOS's first | netgen `net mismatch: layout A \| schematic A` and `layout a_600_2420# \| schematic -`; the kit `layout - \| schematic A` and `device mismatch: ... \| schematic sg13_hv_nmos NS` | `mux-layout-fault-open` |
| mux slice, spacing | the middle A strap's Metal1 widened over 1 um to 0.12 um from the B strap | the kit's deck `M1.b: 1`, no other rule; Magic `Metal1 spacing < 0.18 (M1.b)` | `mux-layout-fault-spacing` |
| scan register, open | the data line (Metal3 track 0) cut over 0.5 um at the boundary of bits 2 and 3 | netgen `net mismatch: layout a_23424_700# \| schematic q2`; the kit `layout $6 \| schematic Q2` | `scan-layout-fault-open` |
| scan register, spacing | the data line widened over 1 um in bit 3 to 0.12 um from CLK's track | the kit's deck `M3.b: 1`, no other rule; Magic `Metal3 spacing < 0.21 (M3.b)` | `scan-layout-fault-spacing` |
| scan register, size | the nMOS of bit 3's clock inverter (CLK -> b3_cb, w 1.2 um): the top 20 % of its channel made poly without diffusion | netgen `property w: layout sg13_hv_nmos:116 9.6e-07, schematic sp_sbit:B3/sp_dff:F/sp_inv2:C1/sg13_hv_nmos:N 1.2e-06 (delta=22.2%, cutoff=1%)`; the kit `device parameters differ: ... schematic sg13_hv_nmos B3.F.C1.N (L=0.45 W=1.2 rfmode=0): W layout 0.96 schematic 1.2 (+25 %)` | `scan-layout-fault-size` |

Time per test (`-verbose msec`, the three files side by side, `taskset -c 2-5`): each LVS case
6-8 s, each spacing case (the edit and both decks on the block) 15-34 s: the mux slice 15 s,
the register 17 s, the clamp 29 s, the DC pad 30 s, the central block 34 s; 186 s for the
fourteen.

The other faults of the checklist line `fault.required` were there before: the mis-sized MB of
the clamp and of the central block (`clamp_bigfet.tcl`, `central_bighalf.tcl`), the DC pad's
short n+ stripe (`dcpad_nshort.tcl`) and the mux slice's nMOS at a tenth of its width (a
schematic fault, `mux_nmos_tenth.tcl`), each a copy of the tree; the register's data line
shorted to CLK (`scan_short_data.tcl`); the central block's RET and ring tie left open
(`central_noret.tcl`, `central_nosub.tcl`).

## Results (view=extracted beside schematic, short forms)

(Issue 5's drawing and extraction. Issue 15's wiring and honest extraction: section
"Wiring and extraction (issue 15)" above; the variant table below was measured with the old
extraction, whose single-point finger injection and RET port on F1_4's n-well it names.)

| stack | cell incl. pins (um) | area (um^2) | inside ring (um) | cpad_2g4 tt/ss/ff (fF) sch -> ext | hbm_peak tt/ss/ff (V) sch -> ext |
|---|---|---|---|---|---|
| s4x4 | 60.1 x 125.5 | 7543 | 57.1 x 100.4 | 145.2/160.4/133.7 -> 176.6/192.7/165.1 | 10.43/10.15/10.60 -> 11.70/11.40/11.89 |
| s12x12 | 60.1 x 294.8 | 17721 | 57.1 x 269.7 | 119.3/138.8/109.4 -> 142.4/165.8/132.3 | - |
| s16x16 | 60.1 x 379.4 | 22809 | 57.1 x 354.4 | 119.2/146.2/109.2 -> 142.1/176.4/131.9 | - |

cpad_2g4 at the S-parameter bench's operating point (issue 14, design review f; at ngspice's
default gmin the benches gave 146.0/160.4/139.1 -> 177.3/192.7/167.9, 122.0/138.8/118.8 ->
145.0/165.8/140.1 and 122.7/146.2/119.3 -> 145.2/176.4/140.7 fF, the tt and ff figures set by
gmin). rl_5g extracted (4x4): 17.3/16.5/17.8 dB (limit 15). leak_125 extracted 2.50 nA at every corner
(limit 50). Where the capacitance comes from (4x4, tt): 35 fF anode-cathode per diode (Metal1
finger sidewalls ~20 fF, straps and pads the rest), 9-12 fF of the SENSE and RET nets to the
substrate (strips, straps, plates).

**hbm_peak fails after extraction** (11.4-11.9 V against 11.2 V), and no change to the strap
plan, the stack description or the extraction found so far passes it together with cpad_2g4
(issue 5 search, figures below at ff / ss, where each row is worst).

*What holds the pad at 11.8 V is not the chain.* With SUB floating (the spec case) the
n-well of the diode whose cathode is at the zapped end (B1_4's tub on SENSE, F1_4's on RET for
the other polarity) breaks down into the substrate (`dsub_2kv_mod`, bv 10 V) and the substrate
forward-biases the other end's tub: a parallel path that conducts from about 11.7 V. The
extracted forward chain alone (the same netlist with the `spd_nw` tubs left out) reaches
13.68 / -13.96 V at ff in the HBM bench, against 10.59 V with every extracted resistor at zero:
the drawn wiring costs about 3.1 V (2.4 ohm at 1.27 A), not 1.2 ohm, and the tub path hides
most of it. That is why every variant below moves hbm_peak by less than 0.1 V: the pad drops
under the tub path's knee only when the chain alone does. Scaling all extracted resistors
(tubs kept, DC 1.273 A into PAD at ff, positive polarity; 11.77 V as drawn): x0.5 -> 11.68 V,
x0.3 -> 11.51 V, x0.2 -> 11.21 V, x0.1 -> 10.90 V.
The wiring has to lose 80-85 % of its resistance.

*Where the 2.4 ohm is* (DC at 1.273 A, ff, chain alone, one class of resistors set to zero at a
time): the strap-finger crossings, -1.88 V (each crossing is one row of 8 Via1 and 8 Via2,
2.25 ohm, plus the Metal1 run from the point where Magic's extresist lets the finger's current
into its Metal1 - the finger's middle - to the strap: 2.89 and 4.16 ohm per p+ or n+ finger
branch); the diffusion contacts (17 ohm per cut: 0.25 ohm per p+ finger, 0.48 per n+ finger),
-0.37 V; with the crossings at zero the chain alone is still at 11.81 V (contacts, straps at
0.058 ohm per finger pitch, strips, force metal).

| variant (4x4, everything else as drawn) | hbm_peak ff ext (V) | chain alone ff (V) | cpad_2g4 ss ext (fF) |
|---|---|---|---|
| as drawn: 2+2 straps Metal3..Metal4, 1 via row per crossing, Metal1 0.50 | 11.89 | 13.68 | 192.7 |
| 3 Via1/Via2 rows per crossing (Metal1 pad 1.07 um) | 11.86 | 12.96 | 200.2 |
| straps from Metal2 (no Via2) | 11.88 | 13.12 | 199.2 |
| straps from Metal2 + 3 rows | 11.86 | 12.69 | 205.4 |
| 3+3 straps | 11.86 | 12.90 | 204.2 |
| 3+3 straps + 3 rows | 11.83 | 12.34 | 216.3 |
| straps to Metal5 + 3 rows | 11.86 | 12.91 | 202.4 |
| Metal2 + 3+3 + 3 rows | 11.82 | 12.16 | 229.9 |
| extraction: each p+ stripe and contact cut in 8 (current enters at 8 points) | 11.87 | 13.23 | 192.7 |
| Metal2 + 3+3 + 3 rows, fingers cut in 8 | 11.78 | 11.86 | 229.9 |
| n-well enclosure 0.62 -> 0.31 (tub area -5.6 %) | 11.89 | - | 190.4 |
| same + Metal2 + 3 rows | 11.86 | - | 203.3 |
| stack: 12 fingers instead of 8 (as drawn otherwise) | 11.58 | 11.31 | 274.9 |

("chain alone": the extracted netlist without the tubs, DC 1.273 A into PAD, -40 C, positive
polarity; hbm_peak is the HBM bench, both polarities.) The best
wiring found takes the chain to 11.86 V while cpad_2g4 at ss goes 30 fF over its limit; the
tub area is no lever (2.3 fF for half the enclosure). Finger count and width at constant
junction area change neither the junction capacitance nor rs, and more area per diode raises
C faster than it lowers the pad voltage (12 fingers: -0.31 V, +82 fF). Two artefacts of the
extraction pull in opposite directions and were not changed: extresist injects each finger's
current at one point (cutting the fingers into 8 pieces in the extraction copy takes 0.46 V off
the chain alone, 0.02 V off hbm_peak), and it puts the RET port on the n-well node of F1_4, so
the forward string's current leaves without crossing F1_4's n+ contacts, the RET straps, strip
and plate (optimistic). The contacts (0.37 V) are partly inside the ESD diode model's fitted
rs. With this stack (4 x 8 fingers of 23.12 um, limits unchanged) the two rows cannot both pass
after layout; the choice belongs to the stack sizing (issue 3) or to the hbm_peak limit's
owner.

## Wall times (8-core machine; tests under `taskset -c 0,1`)

- `tclsh stackpad signoff tests/cases/stacks/s4x4.stack` (3 corners, sp + leak + hbm on both
  views, full DRC): 81 s.
- full KLayout deck: 27 s (4x4), 20 s (tiny), ~45 s (16x16); Magic DRC, netgen LVS,
  extraction under 2 s each; the kit's LVS 5-8 s per block (section "Kit LVS").
- `TESTS='layout_*.test' taskset -c 0,1 tclsh tests/all.tcl`: about 90 s.

## Rail clamp `clamp` (issue 5)

Generator `clamp/magic/clamp.tcl` (Magic Tcl, kit layer types; rhigh and cap_cmim from the
kit device generators `sg13g2::rhigh` / `sg13g2::cap_cmim` via `magic::gencell`, no kit
cell); driver `clamp/bench/_layout.tcl`:

- `tclsh stackpad clamp_layout [-drc 0|1]`: draw, the GDS step
  that adds nSD and EXTBlock over the 21 rhigh ("Resistors as fabricated" below), PNG, extraction (LVS
  netlist; R+C simulation view `<build>/clamp/layout/clamp.ext.spice`), Magic DRC, the kit's
  full KLayout deck (main + maximal + antenna, no density), netgen LVS against
  `clamp/clamp.spice` judged by `::sp::layout::judge_comp` and the kit's KLayout LVS against
  the same netlist (section "Kit LVS"); report
  `<build>/clamp/layout/signoff.txt`; exit 1 on any DRC error or LVS failure.
- `tclsh stackpad clamp_signoff [-form F] [-corners C]`: the above, then `clamp_leak`,
  `clamp_ftrig`, `clamp_tlp`, `clamp_hbm` on both views at tt/ss/ff, schematic against
  extracted appended to `signoff.txt` (`prepost` rows). The clamp benches take
  `-view extracted` (`::sp::clamp::netlist`); in `clamp_hbm` the RF pad's stack stays in its
  schematic view; in `clamp_ftrig` on the extracted view the big FET is 100 devices, so `ich`
  is reported as the supply current.
- Test `tests/clamp_layout.test` (about 3 min on 2 cores): clean layout (with nSD and EXTBlock
  over 21 of 21 rhigh; the kit's LVS matches), extracted `clamp_leak` through the checker,
  planted fault `bigfet` (MB drawn with 90 fingers; `tests/faults/clamp_bigfet.tcl` on a copy of
  the tree) -> `lvs FAIL` with `property errors` naming MB in netgen and in the kit's LVS;
  planted fault `rnolayers` (XR16's GDS without nSD and EXTBlock; `tests/faults/clamp_rnolayers.py`
  on a copy of the drawn GDS, then `lvs clamp`) -> the kit's LVS names the missing rhigh, and
  the kit deck's Rhi.e on a 5 nm short EXTBlock ("Resistors as fabricated"); the central block
  below and its planted faults (`noret`, `nosub`, `bighalf`), and the short, open and spacing
  faults of the clamp and the central block (section "Planted faults on the blocks"). No layout
  command takes a planted fault (issue 45): each is an edit script under `tests/faults/` applied
  to a copy.

**Floor plan** (203.2 x 64.0 um = 13005 um^2, pins included): VSS bus (y -5..0) and VDD bus
(y 54..59), each Metal2..TopMetal2 stacked with via arrays over the whole width; pins VDD and
VSS on TopMetal2 (labels over the middle of MB). Between the buses, left to right: XR1..XR16
(rhigh 0.5 x 20 um, serpentine on Metal2, pitch 2 um), the MIM cap (cap_cmim 18.5 x 18.5 um;
Metal5 plate strapped to the VSS bus, TopMetal1 top plate up a via tower to X), RN1..RN4
(0.5 x 42), RG (0.5 x 34), MP1 MP2 MP3 (each in its n-well with an n+ tap ring on VDD),
MN2 MN3 (each in a p+ tap ring on VSS), and MB: 100 fingers 20/0.45 um in one p+ tap ring
(87.3 x 23.1 um), drains up to VDD, sources down to VSS, a Metal1 gate bar over a poly bar with
a poly contact under every finger. Nets X, N1, N2, G on Metal3 tracks under the VDD bus,
Metal2 drops. Every MOS is drawn as fingers on hvndiff/hvpdiff with the contact-column
geometry of the mux slice.

**Metal for the HBM current** (same rules as the stack: 0.2 A/um^2 of metal cross-section,
50 x the DC limit per contact/via): 1.333 A over 100 fingers = 13.3 mA per finger, 26.7 mA per
inner strap. Metal1 on the finger 0.5 um (0.21 um^2: 42 mA); strap to the bus Metal2 +
Metal3 + Metal4, 0.5 um each with Via strips (0.735 um^2: 147 mA); contacts: a column of about
58 cuts per strap (26.7 mA needs 1). Buses: Metal2..Metal5 (4 x 0.49 um) + TopMetal1 (2.0) +
TopMetal2 (3.0), 5 um wide: 34.8 um^2 = 7.0 A, five times the whole HBM current even if it all
ran along the bus.

**Latch-up / guard rings**: a closed p+ tap ring (hvpsd, contacted on all four sides, Metal1
over it) round every nMOS (tied to VSS through Via1 where the source straps cross it), a closed
n+ tap ring (hvnsd) round every pMOS inside its n-well (tied to VDD the same way); every
diffusion within 11 um of its ring (LU.a/LU.b: 20 um). The guard-ring check runs on all six
(`clamp_layout`, spec `p:VSS:ndiff n:VDD:pdiff`; section "The guard-ring check"): each closed,
its longest contact spacing along it 0.57..0.68 um, on its pin's net alone.

**Antenna rule on X and a generator fix** (both found by the full deck):
- Antenna: X carries the MIM top plate (327 um^2 TopMetal1) and MP1's gate. With MP1 at
  2 x 0.45 um (0.9 um^2) Ant.b (ratio 200 without a diode) failed at 376. Two fixes were
  tried: (1) a protection diode, the kit's marked n+/p-sub diode (`ndiode`, extracted as
  `dantenna`), which LVS and the extracted view see - dropped, because the kit's `dantenna`
  has a corner diode with rs = 486 kohm and cj = 0 (an internal node with no capacitance):
  every transient clamp bench stalled at a 1e-14 s time step (clamp_hbm from 1 s to over
  30 min), and it leaked 0.47 nA at 3.3 V; (2) a larger MP1 gate: **MP1 is now 3 x 0.675 um**
  (the same W/L as 2 x 0.45, gate area 2.03 um^2, ratio 161 < 200). The clamp's figures are
  unchanged within 0.1 % (schematic, tt/ss/ff: hbm_peak of the DC pad 6.086 / 6.593 / 5.725 V,
  clamp_ftrig 0.51 / 0.51 / 0.58 uA, clamp_leak 0.164 / 0.026 / 1.159 nA).
- The kit's rhigh generator encloses its contact bars by 0.043 um of Metal1 at the ends; the
  deck wants 0.05 (CntB.h1): the generator adds Metal1 over both ends of every resistor.

**Results** (`clamp_layout`): Magic DRC 0, KLayout full deck 0 (main, maximal, antenna), LVS
"Circuits match uniquely" with pins and sizes (103 hv nMOS fingers = MB 100 x 20 + MN2 +
MN3 2 x 5; 7 hv pMOS fingers; 21 rhigh; 1 cap_cmim). Planted fault `bigfet`: "Netlists match
uniquely with property errors" -> FAIL, naming MB (`property error: layout sg13_hv_nmos:0 vs.
schematic sg13_hv_nmos:MB: w circuit1: 0.0018 circuit2: 0.002`); the kit's LVS fails too,
naming MB (`device parameters differ: clamp: layout sg13_hv_nmos $3 (L=0.45 W=1800 rfmode=0) |
schematic sg13_hv_nmos MB (L=0.45 W=2000 rfmode=0)`) although the clamp's rhigh are listed
open. Kit LVS of the clean clamp: open, exactly the 21 rhigh (section "Kit LVS"). KLayout 0.30.8 crashed once (SIGSEGV in a
multi-threaded boolean of the maximal deck) on this cell; the driver runs a deck that did not
complete once more before it counts as a failure.

**Extraction**: Magic R+C (`extresist`), 1085 resistors, 968 capacitors. extresist leaves the
rhigh cells' substrate terminal behind a substrate resistor on a node that is not the cell's
pin (the body would float); `::sp::cllay::fix_wells` puts it back on the pin. Each rhigh
cell's resistor body (Magic's xres region, cell pin `a_...#`) is a node only capacitors touch
(to substrate 2.7-5.6 fF, to neighbouring bodies and wires): at DC it floated ("singular
matrix", and ngspice fell back to a transient op, which the runner now refuses).
`::sp::cllay::fix_bodies` folds it onto the resistor's two terminals, half of each body
capacitance per terminal (the pi form of a distributed RC line, as the kit's rhigh model
lumps its own body capacitance, a1 = a2), and drops the body-to-own-terminal caps (4 and
31 aF). Moved figures (extracted, before -> after): clamp_leak at 27 C tt/ss/ff 0.1676 /
0.02866 / 1.1621 -> 0.1676 / 0.02832 / 1.1621 nA, at -40 C 1.2e5 / 6.9e4 / -1.6e4 -> 0.0052 /
0.0031 / 0.058 nA (the transient op was no DC solution); clamp_ftrig 1.207 / 1.093 / 1.445 ->
1.218 / 1.105 / 1.457 uA, its settled current 1.61 / 15.4 / 1.50 -> 0.163 / 13.95 / 0.054 nA;
hbm_peak and TLP unchanged to 0.2 mV. The substrate net (VSS: Magic's `substrate "VSS"` line in
`clamp.ext`, capacitance 0) is split by extresist into 474 nodes of its resistor network, and
ext2spice writes each node's share of that net's capacitance to the substrate as a capacitor to
node 0: 364 are 0, 110 negative (down to -0.124 fF at VSS.t154, sum -0.28 fF; each piece's
coupling capacitances subtracted from its area capacitance). A negative capacitance at a node
held by ohms of metal is a pole in the right half plane: the R+C network (devices open) had 117
of them; 9 of the negative nodes touch no device, so no device capacitance offsets them
(VSS.n305..n317, time constants 1.2e-21..4.4e-18 s; VSS.n314 is 0.48 ohm from VSS.t155, MN2's
source). The long form's TLP at ff, 30 amplitudes in one deck then, collapsed its step to that
scale (`Timestep too small; time = 5.10155e-08, timestep = 1.25e-22: trouble with node
"xc8.vss.t155"` in `make`, issue 37; reproduced with xc6). A conductor has no capacitance to
itself: `::sp::cllay::fix_substrate` drops every capacitor between a node of the substrate net
and node 0 (the header of `clamp.ext.spice` counts them), and the extraction stops on any
negative capacitor left (`::sp::cllay::no_negative_c`). After it the capacitance matrix has no
negative eigenvalue and the network no right-half-plane pole; the same deck runs to its end
(506 s). Each amplitude alone converged even with those capacitors, to the same figures
(within 0.005 %, tt and ff): only a step cut to 1e-20 s meets them, so the check on the
extracted view, not the TLP run, is what keeps them out. Metal resistance
VDD pin -> VSS pin through MB with every channel shorted (ngspice DC on the extracted network):
0.59 ohm (1.44 ohm with Metal2-only straps and the pins at the bus end, the first version).
The schematic has no metal at all, so this is the whole difference at TLP currents.

**Extracted against schematic** (`clamp_signoff`, short form, 17 min on the 8-core machine;
`<build>/clamp/layout/signoff.txt`):

| bench / figure | corner | schematic | extracted | change |
|---|---|---|---|---|
| clamp_leak (nA, 27 C; MP1 2 x 0.45, before the antenna fix) | tt / ss / ff | 0.164 / 0.0256 / 1.156 | 0.167 / 0.0283 / 1.159 | +1.7 / +10.6 / +0.2 % |
| clamp_ftrig (uA, limit 10) | tt / ss / ff | 0.511 / 0.506 / 0.583 | 1.206 / 1.093 / 1.444 | +136 / +116 / +148 % |
| hbm_peak of the DC pad (V, limit 11.2) | tt / ss / ff | 6.09 / 6.59 / 5.72 | 6.63 / 7.17 / 6.23 | +8.9 % each |
| TLP, clamp alone, 80 V line (A at V) | tt | 1.520 A at 4.01 V | 1.506 A at 4.70 V | +0.69 V |
| TLP, 80 V | ss / ff | 1.506 A at 4.70 V / 1.530 A at 3.51 V | 1.492 A at 5.38 V / 1.516 A at 4.22 V | +0.68 / +0.71 V |

All spec rows still pass on the extracted view. clamp_ftrig doubles: it is the 10 us ramp's
peak, displacement current through the capacitances the layout adds (buses, straps, the MIM
plate to substrate), still a tenth of the limit. The TLP voltage rises by about 0.45 ohm x I
(the metal, above); hbm_peak by 0.55 V. `clamp_tlp` and `clamp_mc` write reports only (no spec
row), so the `prepost` rows of `signoff.txt` list leak, ftrig and hbm; the TLP figures above
are from `<build>/clamp/tlp_<view>_<corner>/tlp_iv.tsv`. Extracted-view benches are slow
(R+C network, long form in `make`, measured 2026-12-16: `clamp_ftrig` about 20 min per corner
(its glitch and 100 ns decks step at 0.1 ns for 12 and 10 us), `clamp_hbm` about 4 min;
`clamp_tlp` took about 17 min with its 30 amplitudes in one deck, 224-265 s per corner on the
8-core machine with one deck per amplitude, issue 37), so CI runs the extracted `clamp_leak`
and, since issue 37, the extracted `clamp_tlp` long form at ff (`tests/clamp_tlp_ext.test`).

**TLP, long form, schematic against extracted** (100 ns, 10 ns rise, 70-90 ns average, 30
amplitudes 4..120 V, one deck each; issue 37, from `tlp_iv.tsv`; V at a current interpolated in
the I-V; R_on the slope from 0.29 to 2.0 A):

| corner | view | V at 0.29 A | V at 1.29 A | V at 2.0 A | 120 V line: I, V (v_dut_max) | R_on |
|---|---|---|---|---|---|---|
| tt, 27 C | schematic | 1.684 | 3.582 | 4.905 | 2.292 A, 5.399 V (5.468 V) | 1.88 ohm |
| tt, 27 C | extracted | 1.801 | 4.197 | 5.885 | 2.269 A, 6.548 V (6.687 V) | 2.39 ohm |
| ss, 125 C | schematic | 1.937 | 4.226 | 5.684 | 2.277 A, 6.148 V (6.219 V) | 2.19 ohm |
| ss, 125 C | extracted | 2.055 | 4.840 | 6.762 | 2.252 A, 7.397 V (7.543 V) | 2.75 ohm |
| ff, -40 C | schematic | 1.497 | 3.189 | 4.312 | 2.304 A, 4.807 V (4.885 V) | 1.65 ohm |
| ff, -40 C | extracted | 1.615 | 3.738 | 5.267 | 2.282 A, 5.876 V (6.010 V) | 2.14 ohm |

The extracted clamp's R_on is 0.49-0.56 ohm higher, the metal of the section above (0.59 ohm
with every channel shorted); every amplitude converges at every corner on both views.

## Resistors as fabricated (issue 13)

**Cause.** The clamp's 21 rhigh (XR1..XR16 0.5 x 20 um, XRN1..XRN4 0.5 x 42 um, XRG 0.5 x 34 um,
Magic type `xres` from the kit generator `sg13g2::rhigh`) came out of Magic's `gds write`
with GatPoly heads, PolyRes (128/0), pSD, SalBlock and the heat marker, but without nSD (7/0)
and EXTBlock (111/0). The kit recognises rhigh only where all of them overlap: KLayout LVS
(`res_derivations.lvs`: `polyres_mk = polyres_drw.and(extblock_drw)...`, `rhigh_res =
polyres_mk.and(psd_drw).and(nsd_drw).and(salblock_drw)`), the maximal DRC deck (`Rhigh_a` =
GatPoly_res and pSD and nSD and SalBlock, rules Rhi.a-f) and Magic's own GDS reader
(`ihp-sg13g2-cifin.tech`: `xres` = POLYRES and EXTBLOCK and SBLK and PSD and NSD). Magic's
GDS style (`ihp-sg13g2-cifout.tech`, read, not changed) asks for both layers (`layer NSD` and
`layer EXTBLOCK`: `bloat-all xres poly` (with pres, nres for EXTBLOCK), `grow 180`); the kit's
PCell (`sg13g2_pycell_lib/ihp/rhigh_code.py`) draws pSD, nSD and EXTBlock as one rectangle,
the GatPoly of heads and body grown by 0.18 um (Rhi_c = Rppd_b of `sg13g2_tech.json`). Magic
8.3.629 writes only the first `bloat-all` seeded on the xres tiles (PSD): on the kit's own
rhigh cell alone, `cif see NSD` and `cif see EXTBLOCK` show the shape, but `gds write` and
`cif write` of the same cell have neither, and a second `gds write` in the same Magic session
loses the PSD as well. The seed tiles stay marked as visited after the first `bloat-all`, so
every later one finds nothing to grow.

What the old GDS was: the kit's LVS (`run_lvs.py --run_mode=deep --net_only`) extracted no
resistor at all from it (no EXTBlock: no `polyres_mk`), Magic read it back with none either,
and for the kit's DRC, by the maximal deck's own definitions, pSD + SalBlock over GatPoly
without nSD is an rppd (`Rppd_0`, `Rppd_all`): the Rppd rules applied to them, Rhi.a-f to
nothing. On silicon the bodies would have been p+ doped
unsalicided poly without the n implant: rppd-like, 260 instead of 1360 ohm/sq.

**Fix.** `layout/rhigh_implants.py` (KLayout, `klayout -b` through `::sp::hexec`), run by
`::sp::layout::rhigh_implants` (lib/layout.tcl) on every block's GDS right after Magic writes
it: stack (`::sp::layout::draw`), mux and scan (`::sp::mxlay::draw`), clamp
(`::sp::cllay::draw`), central (`::sp::cllay::central`, whose GDS Magic writes with the clamp's
cells again). The rhigh cells are the ones whose Magic database (`.mag` in the block's folder)
holds `xpolyres`; into each it adds nSD and EXTBlock = (PolyRes + the GatPoly touching it)
grown by 0.18 um, after checking that the cell's pSD over the resistor is exactly that shape
(so nSD is identical to pSD, Rhi.b). It fails on a PolyRes shape in any other cell, on an
`rppd`/`rsil` type in a `.mag`, and on a rhigh cell that already has either layer; the result
goes to `<dir>/rhigh.txt` and the clamp's and central block's `signoff.txt` (`gds_rhigh 21 of
21 rhigh with nSD and EXTBlock (3 cells)`). Stack, mux and scan register: 0 rhigh, no PolyRes,
RES, nSD or EXTBlock in their GDS.

Magic's database stays as it is (extraction, netgen LVS, the extracted view): Magic's `xres`
is the kit's rhigh (`device rsubcircuit rhigh xres ...` in its extract section, 1360 ohm/sq)
whatever implant layers its GDS writer emits, and the step adds exactly the layers Magic's
own style asks for. Magic's reader agrees: the fixed clamp GDS read back (`gds read`,
`extract`, `ext2spice lvs`) gives the 21 instances of three rhigh cells with `w=0.5u
l=20u/42u/34u`; the old one gave none.

**Proof.** The kit's full deck (main + maximal + antenna) on the fixed clamp and central
block: 0 (its log: `nsd_drw has 21 polygons`, `extblock_drw has 21 polygons`, Rhi.a-f run).
The rules apply: the same GDS with XRG's EXTBlock cut one 5 nm grid step short at its top end
gives exactly `Rhi.e` once (test `clamp-layout-rhi-applies`). The kit's LVS
(`run_lvs.py --run_mode=deep`): `--net_only` extracts 21 rhigh, 16 x `w=0.5u l=20u`, 4 x
`w=0.5u l=42u`, 1 x `w=0.5u l=34u`; against a hand-written reference (clamp/clamp.spice in the
reader's R/C/M forms, `--no_series_res` so that the segments stay apart) "Congratulations!
Netlists match." (the project's kit-LVS step comes from another branch).

**Planted fault `rnolayers`** (`tests/faults/clamp_rnolayers.py`, a KLayout script on a copy of
the drawn GDS; until issue 45 a `-fault` of the GDS step): XR16 (the trigger resistor's segment
at X) gets a private copy of its cell, `rhigh_<id>_nolayers`, without nSD and EXTBlock; the
other 20 keep them. Magic DRC, the kit's DRC (0) and
netgen LVS (match) do not see it; the kit's LVS does: "ERROR : Netlists don't match", its
cross-reference (the `.lvsdb`) holding the schematic device `R16` (rhigh w=0.5 l=20) without
layout partner, the nets `R15`, `X` and `VSS` mismatched, 20 rhigh in the layout against 21. Test
`clamp-layout-fault-rnolayers`: the faulted GDS has both layers over 20 instances and neither
over XR16; netgen matches and the kit's LVS names R16.

**Trigger RC before and after** (kit sheet resistances: `cornerRES.lib`, `rsh_rhigh` 1360 /
1700 / 1020 and `rsh_rppd` 260 / 286 / 234 ohm/sq for res_typ / res_wcs / res_bcs;
`resistors_mod.lib`: rhigh W_eff = w - 0.04 um (subckt) - 0.04 um (model `xw`) = 0.42 um,
end resistance 80 ohm um / w = 160 ohm per end; rppd W_eff = w + 0.006 + 0.006 = 0.512 um,
70 ohm per end). Hand, tt: rhigh 16 x (1360 x 20 / 0.42 + 2 x 160) = 16 x 65.1 kohm = 1.041
MOhm; rppd-like 16 x (260 x 20 / 0.512 + 2 x 70) = 16 x 10.3 kohm = 0.165 MOhm; C = 0.516 pF
(docs/clamp-review.md 3.4). ngspice (kit models, through `::sp::sim::run`, 16 segments and the
MIM alone):

| corner, temperature | R rhigh (after) | R rppd-like (before) | C MIM | tau after | tau before |
|---|---|---|---|---|---|
| tt, 27 C | 1.041 MOhm | 0.165 MOhm | 0.516 pF | 0.538 us | 85 ns |
| ss, 125 C | 1.033 MOhm | 0.184 MOhm | 0.568 pF | 0.587 us | 105 ns |
| ff, -40 C | 0.910 MOhm | 0.147 MOhm | 0.465 pF | 0.423 us | 68 ns |

So the old GDS would have fabricated a trigger 5.6-6.3 x faster (and RN1..RN4, RG 6 x lower).
Both simulation views were rhigh all along (the schematic by netlist, the extracted view by
Magic's `xres`: `rhigh l=20u w=0.5u` etc., with 15 ohm per contact head from extresist, so the
extracted R values are rhigh's), so the `clamp_signoff -form short` re-run (tt/ss/ff, both
views, 14 min) moved no figure: clamp_leak extracted 0.1676 / 0.02832 / 1.1621 nA, clamp_ftrig
extracted 1.218 / 1.105 / 1.457 uA, hbm_peak 6.086 / 6.593 / 5.725 V schematic and 6.631 /
7.173 / 6.235 V extracted, TLP at 80 V as in the table above. What the old silicon would have
done (schematic view with all 21 resistors as the kit's rppd, the nearest kit device, short
forms): hbm_peak of the DC pad 6.097 V at tt/27 C and 6.615 V at ss/125 C (as now), but
**11.68 V at ff/-40 C, over the 11.2 V limit** (now 5.72 V): the clamp times out at 0.25 us
(now 0.58 us) and the floating VDD rail charges to 10.7 V; clamp_ftrig 0.495 / 0.514 / 0.493
uA, clamp_leak unchanged.

## Central block `central` (issue 5, phase 2; floorplan issue 31)

`tclsh stackpad central_layout [-drc 0|1]` (driver
`::sp::cllay::central` in `clamp/bench/_layout.tcl`, generator `layout/central.tcl`, hand
netlist `layout/central.spice`): draws the 4x4 stack (`tests/cases/stacks/s4x4.stack`,
`layout/stack.tcl`) and the clamp, then cell `central` holding both whole as instances, with
the double guard ring as a cell of its own (`gring`), floorplanned for the 2 kV HBM discharge
(1.333 A, the rule of section "HBM current rule"):

- **MB under the stack.** The clamp sits below the stack, shifted so that the fingers of its
  big FET MB (83.3 um of drain and source columns) are centred under the stack's RET strip;
  MB's drain straps (Metal2..Metal4) run straight up into the clamp's VDD bus, which passes
  2 um under the stack's RET plate, and the trigger (XR1..XR16, the MIM cap, RN1..RN4, RG,
  MP1..MP3, MN2, MN3) lies off to the left, below the bus (before: the clamp's left end under
  the stack, the discharge 80-170 um along the 5 um buses).
- **RET as wide as the stack.** A TopVia2 row over the RET strip's whole TopMetal1 length
  (21 cuts; the stack's own 4 um joint and RET plate stay in parallel) and a TopMetal2 sheet as
  wide as the stack's ring (57.1 um) straight down over the rings and the RET plate onto the
  VDD bus above MB.
- **PAD landing as wide as the stack.** TopMetal2, 57.1 x 20.3 um, from the TOP strip's lower
  edge over the strip and the force metal onto the stack's PAD plate. The current still enters
  the TOP strip through the stack's force metal (4 um TopMetal1, 1.6 A by the rule): that strap
  is the netlist's `Rforce PAD SENSE 0.033` (section "LVS: SENSE and PAD"), which both LVS
  runs compare (`res_topmetal1 w=4 l=7.335`); 33 mOhm of TopMetal1 (18 mOhm/sq) is 1.83
  squares at any width, so a force metal as wide as the stack would be 105 um long, and TopVia2
  from the landing onto the TOP strip would short PAD to SENSE. Widening it means another
  RFORCE in `lib/netlist.tcl` (the stack's netlist and every bench), not a layout change.
- **Double guard ring** round the stack's own p+ ring (SUB), between the stack and the trigger
  (cell `gring`, drawn by the same generator): an n-well ring (n+ tap 1 um in NWell enclosing
  it by 0.5 um, 1 um from the stack's ring, a contact row all round, Metal1) tied to VDD by
  five Metal2 drops into the VDD bus, and 1 um outside its NWell a p+ substrate-tap ring (1 um,
  Magic's `ptap`: the kit's `ptap1`, like the stack's ring) tied to VSS by a Metal1+Metal2
  riser from the VSS bus, which is extended past the clamp's right end (its vias stop 0.5 um
  short of the clamp's: a via array of the parent must not overlap the clamp's own). The
  stack's ring (SUB) joins the outer ring through eight Metal2 bridges over the n-well ring
  (left and right sides). Order from the stack out: p+ (SUB = VSS), n-well (VDD), p+ (VSS).
  The nearest trigger device (MP3's n-well ring) is now 38 um from the outer ring and 45 um
  from the stack's ring (before: about 15 um from the stack's only ring).
- pins PAD (TopMetal2, on the stack's PAD plate), SENSE (TopMetal1: the stack's SENSE tap
  carried out past the rings), VDD and VSS on the TopMetal2 buses over MB's middle.

Connections as the pad-cell schematic of the HBM bench has them (`::sp::clamp::hbm_lines`,
kind stack: `Xstk pad sense vddp 0 <stack>`, `Xcl vdd vss clamp`): the stack's RET on VDD,
its SUB on VSS. LVS reference = the stack's LVS netlist (`::sp::netlist::stack .. lvs`) +
`clamp/clamp.spice` + `layout/central.spice` (unchanged); netgen compares hierarchically
(s4x4, clamp, central; `gring` holds no device, Magic's netlist has no subcircuit for it).
The kit's LVS compares the block flat and extracts both p+ rings as substrate ties: its
reference gets the stack's `XRING SUB sub! ptap1` and the block's `XGRP VSS sub! ptap1`, each
with its drawn area and perimeter (`::sp::layout::ring_tie`; `-extra` of
`::sp::kitlvs::check`). The outer ring is drawn in `gring`, not in `central` itself: in the top
cell its tie has TIE and WELL both on VSS, and the kit's deck dropped it (a device whose
terminals are one net) while the schematic kept `PTAP1 GRP` (`device mismatch: central:
layout - | schematic PTAP1 GRP (A=339.12 P=678.24)`); inside `gring` it is extracted like the
stack's ring inside `s4x4`. The n-well ring is no device of the kit's deck (an n+ tap in NWell
without a `well` text is a plain tie: its NWell is the VDD net), and none of Magic's.
The double ring is checked by `layout/guardring.py` with the specs
`n:VDD:nwell@s4x4,diff@s4x4 p:VSS:nwell@gring p:VSS:nwell@s4x4,diff@s4x4:stack` (WHAT@CELL: the
shapes of that cell only; section "The guard-ring check"): a closed n+ ring contacted along its
length, on VDD's net, round every NWell and Activ of the stack; a closed p+ ring on VSS's net
round the n-well ring; and the stack's own ring on VSS's net through the bridges (`guard` lines
of `signoff.txt`).

**The discharge path** PAD -> stack -> RET -> VDD bus -> MB -> VSS at 1.333 A
(`::sp::cllay::discharge`, `hbm_path`, `ir_drop` and `ir_parts` lines of `signoff.txt`): each
part's metal against the current rule (a part that falls short fails the sign-off) and its
resistance from the drawn geometry, with the kit's sheet and cut resistances of its Magic
extraction table (`libs.tech/magic/ihp-sg13g2-extract.tech`, default style: Metal1 110,
Metal2..Metal5 88, TopMetal1 18, TopMetal2 11 mOhm/sq; Cont 17, Via1..Via4 9, TopVia1 2.2,
TopVia2 1.1 ohm per cut) and the cuts counted in the GDS. Metal only: the diodes' and MB's
junctions are not in it. A bus that takes its current over one span and gives it off over
another is its dissipation-equivalent resistance (the power along it / I^2, Metal2..TopMetal2
in parallel: 5.2 mOhm/sq); current taken off evenly along a finger counts L/3.

| part | metal, cuts | carries | R (ohm) | at 1.333 A |
|---|---|---|---|---|
| PAD landing to the PAD plate | TopMetal2 57.1 x 20.3 um | 12.2 A | 0.0024 | 3 mV |
| PAD plate TopVia2 (the stack's) | 16 cuts | 8.0 A | 0.0688 | 92 mV |
| force metal (Rforce) | TopMetal1 4 x 7.335 um | 1.6 A | 0.0330 | 44 mV |
| one string's wiring (the stack's hand figure, `::sp::layout::wire_hand`, without its plates, RET joint and RET strip run) | | (stack rule) | 1.1849 | 1.580 V |
| RET strip to the sheet | 21 TopVia2 (+ joint and 16 on the RET plate) | 18.5 A | 0.0319 | 43 mV |
| RET sheet | TopMetal2 57.1 um wide, 14.3 um | 34.3 A | 0.0028 | 4 mV |
| VDD bus: down to Metal4 under the sheet, along to MB's span | 58 TopVia2, 340 TopVia1, 1190 Via4; 5 um bus | 7.0 A | 0.0338 | 45 mV |
| MB drain side | 50 straps Metal2..Metal4 0.5 um, 58 contacts + 48 Via1 per column | 7.4 A | 0.0369 | 49 mV |
| MB source side | 51 straps | 7.5 A | 0.0339 | 45 mV |
| VSS bus: up to TopMetal2 over MB, along to the VSS pin | 1740 Via4, 495 TopVia1, 86 TopVia2; 5 um bus | 7.0 A | 0.0290 | 39 mV |
| **total** | | | **1.457** | **1.943 V** |
| of which the block's wiring outside the stack's string | | | **0.272** | **0.363 V** |

The floorplan before (clamp's left end under the stack, a 10 um TopMetal2 strap from the RET
plate 4 um down to the bus, the VDD pin and VSS pin at the buses' left end), by the same
figure: RET joint + RET plate TopVia2 0.081 ohm, the strap 0.004, the VDD bus 0.30 (about 10
TopVia2, 59 TopVia1 and 208 Via4 under the strap: 0.19; along 80-170 um of bus to MB: 0.11),
MB 0.071, the VSS bus 0.17 (along MB and 111-198 um to the pin at the left end: 0.15), the
PAD plate and force metal 0.10 as now, and the stack's string with its RET strip run 1.243:
**1.97 ohm, 2.63 V at 1.333 A; outside the string 0.73 ohm, 0.97 V.** The new floorplan takes
0.46 ohm (0.61 V) off the block's wiring outside the string and 0.06 ohm off the string (its
RET strip run to the joint): 1.97 -> 1.46 ohm, 2.63 -> 1.94 V. What is left is mostly the
stack's own wiring (its vias, straps and contacts, section "Wiring and extraction") and the
PAD plate's 16 TopVia2 (the stack's; the
stack's hand figure counts 25: Magic's TopVia2 cut border of 0.5 um comes on top of the
mstack's 0.5 um inset, 4 x 4 cuts fit on the 10 um plate). The test
`central-layout-discharge` holds the block's part under 0.35 ohm.

What the landing costs: about **+7 fF on the pad node** (measured on the block's extracted view
below: cpad_2g4 +7.1 fF at tt), where the 4x4's extracted cpad_2g4 already fails (219-233 fF
with the rows' `ddnwpsub` tubs, design review i). By the kit's Magic table (TopMetal2 3.233
aF/um^2 to the substrate, 31.175 aF/um of edge) the landing's 1162 um^2 and 155 um of edge,
less the PAD plate's 100 um^2 and 40 um it replaces as the pad's top metal and the 129 um^2
over the TOP strip (SENSE: coupling, not to ground), come to 3.0 + 3.6 = 6.6 fF. Magic's flat
extraction of the block gives PAD 9.0 fF to the substrate and rings against 3.1 fF for the
stack alone, SENSE 7.1 fF to ground against 6.6 fF, PAD to SENSE 4.3 fF (across the 33 mOhm
force metal: one node at 2.4 GHz). (The estimate written here before, +2.3 fF with PAD 4.5 fF
to VSS, came from Magic's *hierarchical* extraction of cell `central`, the landing in the
parent over the stack's PAD plate in the child: its merge line for PAD takes 7.7 fF off the
landing's own area capacitance; a flat extraction and the table agree on the 9 fF.)

### Central block: extracted view (issue 31, item 2)

`tclsh stackpad central_pex` (after `central_layout`, whose folder it reads; driver
`::sp::cllay::central_pex` in `clamp/bench/_layout.tcl`) writes the block's extracted view
`<build>/central/central.ext.spice`. Every element comes from Magic; nothing is estimated:

- **The stack with the block's wiring, one flat cell `cstack`**: a copy of `central` without
  the clamp instance and without the block's paint inside the clamp's bounding box (the RET
  sheet's and the pins' TopMetal2 over the clamp's buses, the n-well drops' and the VSS
  extension's overlaps: the clamp's own metal is there), flattened (the stack sits at the
  block's origin, so every coordinate of the stack's generator info holds), labels PAD, SENSE,
  RET, SUB and NWR (the n-well ring). It is extracted by the stack's own flow
  (`::sp::layout::pex_view`, section "Extracted view": fingers `spd_pn`, tubs `spd_nw`,
  Rforce, the substrate and every metal of the SUB net merged into SUB), so the PAD landing,
  the RET sheet with its TopVia2 row over the RET strip, the double ring, the bridges, the
  riser and the VSS extension are extracted together with the stack, shielding and coupling
  included.
- **The clamp**: its own extracted view (`::sp::cllay::extract` on the block's copy of its
  cells), unchanged but for its substrate node 0 (Magic's substrate; the clamp's benches'
  ground), which is the block's substrate SUB, also inside its cells' subcircuits.
- **Joints, node to node (no element)**, where the cells abut, at the two extracted networks'
  nodes nearest the joint (`::sp::layout::nearest_rnode`): the RET sheet's lower edge over the
  VDD pin onto the clamp's VDD bus (the stack's RET root, on the RET plate 3 um above the
  sheet's edge, is that node: the sheet's TopMetal2 57 um wide adds about 1 mOhm), each n-well
  drop onto the VDD bus (the ring's net carries no device, so extresist gives it one node:
  it is joined at the drop nearest the VDD pin), the VSS extension onto the clamp's VSS bus at
  its right end. The block's pins VDD and VSS are the clamp's nodes nearest its pins, where the
  block's pins are drawn.
- **Capacitances between the two parts**: Magic's flat plain extraction (with coupling) of
  `cstack` with the clamp placed back, less those of `cstack` alone and of the clamp alone, per
  pair of the block's nets (differences under 0.1 aF are Magic's print rounding): one pair,
  VDD to VSS 0.71 fF (the VDD bus 2 um under the outer ring). A pair inside one net of the
  block (the RET sheet over the n-well ring, both VDD) stays as `cstack` has it.
- **The n-well ring's junction** to the substrate: `spd_nw` with its drawn NWell area and
  perimeter (638 um^2, 638 um; as a strip 2 um wide), as the stack's tubs: neither Magic's
  deck nor the kit's has an n-well/p-substrate device.

Two subcircuits of one body: **`s4x4 PAD SENSE RET SUB`**, the stack's own pins (RET the
stack's RET, one node with the block's VDD pin; SUB the stack's SUB, the substrate with the
rings, on the clamp's VSS bus 45 um from the block's VSS pin; the stack's node and element
names as in its own extracted view, so the benches' string nodes and tubs are found), the
stack benches' **`-view central`** (`::sp::stack_netlist`); and **`clamp VDD VSS`**, the
clamp's pins (the stack's PAD and SENSE open), the clamp benches' `-view central`
(`::sp::clamp::netlist`; `clamp_leak` with model section leak, `clamp_ftrig` esd, `clamp_hbm`
esd of `models/stackpad.lib` for the 4x4's diodes; `clamp_tlp` and `clamp_mc` refuse it).
What the benches' conditions mean with the clamp there (the comment at `::sp::stack_netlist`):
`stack_sp` and `stack_harm` hold pad DC = RET = VDD 3.3 V above SUB = VSS, the clamp powered as
in the tile, RET and SUB AC shorts (the clamp and the ring load neither row); `stack_leak` has
pad = RET = 3.3 V, SUB = 0: the clamp's and the ring's leakage flow from the RET source, the
rows stay the pad's current; `stack_hbm` zaps the pad to RET = VDD with SUB = VSS floating:
beside the RET tub's junction the clamp's drain junctions and the ring's now hold SUB within a
diode drop of RET. `clamp_leak` is all the block draws from VDD with the RF pad open,
`clamp_ftrig` what a ramp on VDD charges (the clamp, the 4x4 through RET, the ring);
`clamp_hbm` zaps the DC pad into the clamp face and the RF pad into the stack face with SUB as
ground (the bench's two 0.2 ohm buses stood for the wiring the block now has extracted).
About 5 s (central_pex) on 2 cores; `tests/central_pex.test` (55 s on 2 cores) builds it and
checks the faces, the devices, one capacitance and one leakage figure against the 4x4 alone
and the two faces against each other.

The 4x4's rows on the block against the 4x4's own extracted view (short forms; 2026-12-17,
this build; the stack alone's hbm_peak and hd2_hd3 from spec/open.tsv and design review i):

| row | tt block / alone | ss block / alone | ff block / alone | limit |
|---|---|---|---|---|
| cpad_2g4 | 239.76 / 232.63 fF | 238.94 / 231.81 fF | 226.51 / 219.38 fF | <= 200 fF |
| rl_5g | 14.66 / 14.92 dB | 14.69 / 14.95 dB | 15.14 / 15.41 dB | >= 15 dB |
| hbm_peak | 11.88 / 11.96 V | 11.57 / 11.65 V | 12.08 / 12.17 V | <= 11.2 V |
| hd2_hd3 | 33.68 / 33.66 dB | 39.68 / 39.66 dB | 30.34 / 30.24 dB | >= 30 dB |
| leak_27 | 2.137e-05 / 2.137e-05 nA | same | same | <= 1 nA |
| leak_125 | 2.497 / 2.497 nA | 2.497 / 2.497 nA | 2.497 / 2.497 nA | <= 50 nA |

cpad_2g4 rises by 7.1 fF at every corner (the PAD landing, above) and rl_5g falls by 0.25-0.27
dB with it: at ff rl_5g, which the 4x4 alone meets, stays above 15 dB by 0.14 dB. hbm_peak falls
by 0.08-0.09 V: the RET sheet's TopVia2 row takes the RET strip's run to the joint, the joint and
the RET plate's TopVia2 out of the path (by the hand figures of the discharge table above and of
the floorplan before, 0.139 -> 0.032 ohm: at most 0.14 V at 1.33 A, less where the peak is not
the string's IR drop). hd2_hd3 moves by at most 0.1
dB, the leakage rows not at all (the pad's current is its tubs'; the clamp sits across RET and
SUB). The rows the 4x4 alone fails fail on the block too, cpad_2g4 by 7 fF more.

The clamp's rows on the block (the clamp face) against the clamp's own extracted view:

| row | tt block / alone | ss block / alone | ff block / alone | limit |
|---|---|---|---|---|
| clamp_leak (27 C) | 0.1677 / 0.1679 nA | 0.02891 / 0.02839 nA | 1.1619 / 1.1622 nA | <= 30 nA |
| clamp_ftrig | 1.292 / 1.218 uA | 1.224 / 1.105 uA | 1.523 / 1.457 uA | <= 10 uA |
| hbm_peak (DC pad, through the clamp) | 6.873 / 6.955 V | 7.653 / 7.751 V | 6.402 / 6.504 V | <= 11.2 V |

clamp_ftrig rises by 0.07-0.12 uA: the 10 us ramp (0.33 V/us) charges the 4x4's tubs and the
n-well ring through VDD, about 0.3 pF. All pass. (`clamp_hbm`'s RF-pad zaps into the block, a
report: +2 kV 11.01 / 10.88 / 11.10 V, -2 kV -1.21 / -1.08 / -1.29 V at tt / ss / ff, within
0.01 V of the extracted view's bench with its two 0.2 ohm buses: the positive peak is the
pad-end tub's breakdown straight into SUB, 0.61-0.65 A of the 1.29 A.) These block results carry the view name
`central`, which the spec checker and `spec/open.tsv` do not know yet: `measure` does not run
them (issue 31's remaining step). `tclsh stackpad central_signoff` (issue 42) runs the block's
layout, its extraction, `stack_sp` and `clamp_leak` on view `central` and judges their rows
against `spec/spec.tsv`; run once on 2026-12-17 in a fresh build folder (2 min 56 s): cpad_2g4 239.756 /
238.944 / 226.506 fF and rl_5g 14.6631 / 14.6933 / 15.1397 dB at tt / ss / ff, clamp_leak
0.1677 / 0.02891 / 1.162 nA: five rows fail, none of which the list can carry, so the command
exits 1 naming them.

**The zap path through the clamp** (issue 31, item 3; a report, not a row): `clamp_hbm` on the
extracted view zaps the RF pad's 4x4 to VSS with RET on VDD through the clamp's extracted view,
the 4x4 in its extracted view too (the buses between them the bench's 0.2 ohm each way;
the block's drawn path outside the stack's string is 0.27 ohm in all, above), VDD floating;
`<build>/clamp/hbm_extracted_<corner>/hbm_report.tsv` (`vpk_sp`, `vpk_sn`, `icl_*` the clamp,
`itub_*` every tub, `izap_*` the zap). Short form:

| corner | +2 kV peak | clamp | pad-end tub (xb1_4) | zap | -2 kV peak | pad-end tub | schematic view +/- |
|---|---|---|---|---|---|---|---|
| tt 27 C | 11.02 V | 0.638 A | 0.653 A | 1.291 A | -1.21 V | 1.300 A | 10.81 / -0.85 V |
| ss 125 C | 10.88 V | 0.615 A | 0.676 A | 1.291 A | -1.08 V | 1.299 A | 10.67 / -0.72 V |
| ff -40 C | 11.10 V | 0.659 A | 0.633 A | 1.291 A | -1.29 V | 1.300 A | 10.90 / -0.94 V |

Where the current goes: positive, half through the strings and the clamp, half through the
backward string's pad-end tub, whose n-well is on the pad, breaking down into SUB = VSS (the
kit's `dsub_2kv_mod`, bv 10 V); the other tubs carry about 1 mA each. Negative, the whole zap
forward through that tub's n-well/p-sub junction from VSS: the clamp and the strings carry
none of it. The currents add up to the zap's at every corner within 5 %
(tests/measure.test `measure-zap-path`). The +2 kV peak sits 0.10-0.30 V under 11.2 V: the
pad-end tub's breakdown, not the clamp, sets it.

Results: cell 209.4 x 185.5 um = 38843 um^2 (bounding box; before 209.2 x 187.5 um);
Magic DRC 0, KLayout full deck 0 (main + maximal + antenna), netgen "Circuits match uniquely"
with pins PAD SENSE VDD VSS and sizes, kit LVS match (`cap_cmim 1, dpantenna 8, ptap1 2,
res_topmetal1 1, rhigh 21, sg13_hv_nmos 3, sg13_hv_pmos 3`), guard pass, every part of the
discharge path carries its current; 95-102 s on 2 cores. Planted faults:
- `noret` (the RET sheet left out; the stack's RET then touches nothing): "Netlists do not
  match" -> FAIL on both LVS runs;
- `nosub` (the Metal2 bridges from the stack's ring to the outer ring left out): netgen
  matches (one substrate node); the kit's LVS fails on the stack ring's tie, which it names by
  its size (`device mismatch: central: layout ptap1 $10 (A=239.936 P=599.84) | schematic -`;
  with two ptap1 on VSS it pairs the schematic's `XSTK.RING` with the outer ring's:
  `device parameters differ: ... layout ptap1 $11 (A=339.12 P=678.24) | schematic PTAP1
  XSTK.RING (A=239.936 P=599.84)`) and on `net mismatch: central: layout $3.SUB | schematic -`;
- `bighalf` (the clamp drawn with MB at half its width, 50 fingers of 20 um:
  `tests/faults/central_bighalf.tcl` on a copy of the clamp's generator; the layout stays DRC clean, the cell 179.5 um wide): netgen
  `property error: layout sg13_hv_nmos:0 vs. schematic sg13_hv_nmos:MB: w circuit1: 0.001
  circuit2: 0.002 (delta=66.7%, cutoff=1%)`, the kit `device parameters differ: central:
  layout sg13_hv_nmos $14 (L=0.45 W=1000 rfmode=0) | schematic sg13_hv_nmos XCL.MB (L=0.45
  W=2000 rfmode=0)`; the sign-off fails.

## Protected DC pad cell `dcpad` (issue 13)

Generator `clamp/magic/dcpad.tcl` (Magic Tcl, kit layer types, no kit cell; the p+/n-well
diode drawn by the stack generator's `::lay::stack::diode`, `strap`, `rules` and `ring`),
driver `clamp/bench/_dcpad.tcl`, test `tests/dcpad_layout.test`:

- `tclsh stackpad dcpad_layout [-drc 0|1]`: draw, PNG, the kit's full KLayout
  deck (main + maximal + antenna, no density) and Magic's deck, netgen LVS with pins and sizes
  (`::sp::layout::judge_comp`), guard-ring check, extracted view, report; products in
  `<build>/dcpad/layout/` (`dcpad.{mag,gds,png}`, `dcpad.lvs_ref.spice`, `comp.out`,
  `guard.txt`, `dcpad.ext.spice`, `signoff.txt`); exit 1 on any DRC error, LVS or guard-ring
  failure.

**Devices and LVS.** The driver reads `clamp/dcpad.spice` (the generator gets nf, w, l from it)
and writes its LVS form from it (`::sp::netlist::diode_line`, the kit device names Magic
extracts, as for the stack): XDP `spd_dvdd nf=10 w=25 l=1.26` -> ten `dpantenna 25u x 1.26u`
PAD-VDD, XDN `spd_dvss nf=1 w=200 l=1.26` -> one `dantenna 200u x 1.26u` VSS-PAD (its
p-sub anode is the substrate node, tied to VSS by the taps). The n-well/p-sub junction of the
tub has no Magic device and is left out of both netlists, as in the stack. netgen merges the ten
parallel `dpantenna` (w added) on both sides and compares w and l to 1 %. Every LVS check of
this flow goes through one procedure, `::sp::dplay::lvs` (a further LVS step is one `lappend`
there).

**XDN is one straight stripe, not a ring.** Magic gives a diode the w and l of its bounding box:
a square n+ ring of 200 um mean perimeter (51.26 um outside) extracts as `dantenna w=51.26u
l=51.26u`, an L of 100 + 100 um as 101.26 x 100 um (tried); only a straight stripe extracts as
the schematic's 200 x 1.26 um. (The kit's KLayout LVS compares area and perimeter instead,
where a ring would pass within its 1 %.) So the cell is as wide as the stripe.

**Floor plan** (204.5 x 91.2 um = 18642 um^2, pins included; origin at the ring's lower left
corner):

| y (um) | what |
|---|---|
| -5.0 .. 0 | VSS bus: TopMetal1 + TopMetal2 (pin VSS); Metal2..Metal5 reach up over the ring's bottom side, Via1 all along it |
| 0 .. 1.26 | guard ring bottom side (p+ tap) |
| 2.25 .. 3.51 | XDN: n+ stripe 200 x 1.26 um (x 2.25..202.25), 0.99 um from the p+ on all four sides |
| 4.50 .. 5.76 | inner p+ tap: a p+ bar across the ring |
| 9.46 .. 75.46 | pad (x 54.4..120.4); XDP right of it (tub x 123.5..150.7, y 13.2..37.0) |
| 79.16 .. 80.42 | guard ring top side |
| 81.16 .. 86.16 | VDD bus, Metal2..TopMetal2 (pin VDD) |

- **Pad landing**: TopMetal2 plate 66 x 66 um, passivation opening (Magic `glass` -> Passiv
  9/0 and dfpad 41/0) 50 x 50 um, 8 um inside the plate edge (the deck's Pad.fR: metal exits at
  least 7 um beyond the opening; Pas.c 2.1 um), a TopMetal1 frame 5 um wide under the plate's
  edge with the TopVia2 array (outside the opening: Pad.kR), pin PAD on TopMetal2. No Activ
  within 11.7 um of the opening (Pad.d1R 11.2 um) and no metal below TopMetal2 under it: nothing
  is drawn under the pad. The plate needs no slits inside dfpad (Slt.c); no other metal of the
  cell is wider than 30 um in both directions.
- **XDN**: contacts along the whole stripe, Metal1..Metal5 1.8 um wide over it with via rows,
  a TopVia1 row (237 cuts) into the PAD strip (TopMetal1, 12.5 um high, over the stripe and the
  inner tap, up into the pad's frame). The anode: the ring's bottom side (Via1 straight into the
  VSS bus) and the inner tap (Metal1..Metal3 2 um to the ring's left and right sides, which drop
  on Metal1..Metal4 into the bus). The 0.99 um between n+ and p+ is the spacing of the structure
  the kit's `diodevss_mod` was fitted on (diodevss_2kv: n+ 1.26 um, p+ 0.99 um away on both
  sides); the model's rs assumes it.
- **XDP**: ten p+ stripes 25 x 1.26 um in one n-well tub 23.8 x 27.24 um (`lib/geometry.tcl`,
  the schematic's tub), drawn as a stack diode: the stack generator's strap plan for 1.333 A over
  10 fingers (2+2 straps on Metal3..Metal4, 3.41 um), but Metal1 fingers 0.87 um (the widest the
  finger pitch allows) and two via rows per crossing: a DC pad has no capacitance budget.
  Anode straps down into anode blocks (Metal3..TopMetal1) on the PAD strip, cathode straps up
  across the ring's top side into the VDD bus.
- **Metal for the 2 kV HBM current** (1.333 A each polarity, the rule of this document: 0.2
  A/um^2 of metal cross-section, 50 x the kit's DC limit per cut; the generator refuses a path
  that falls short, `hbm_path` lines of `signoff.txt`):

| path | metal / cuts | carries | needs |
|---|---|---|---|
| PAD strip over XDN | TopMetal1 12.5 um | 5.0 A | 1.33 A |
| pad frame | TopMetal1 5 um | 2.0 A | 0.67 A |
| inner tap to each ring side | Metal1..Metal3 2 um | 0.56 A | 0.33 A |
| ring side into the VSS bus | Metal1..Metal4 1.8 um | 0.68 A | 0.33 A |
| VSS bus, VDD bus | Metal2..TopMetal2 5 um | 7.0 A | 1.33 A |
| XDP strap (each of 2+2) | Metal3..Metal4 3.41 um | 0.67 A | 0.67 A |
| XDP anode block | 36 TopVia1 | 2.5 A | 0.67 A |
| XDN contacts / TopVia1 | 588 / 237 cuts (one row) | 8.8 / 16.6 A | 1.33 A |
| pad TopVia2, one frame side | 33 cuts (one row) | 16.5 A | 0.67 A |
| ring bottom Via1 into VSS bus | 499 cuts (one row) | 10.0 A | 0.67 A |

**Rings.** One closed p+ guard ring (psd 1.26 um, a contact row all round, Metal1 over it) round
every n-well and diffusion, on VSS; with the inner tap it frames the n+ stripe on all sides.
Check `layout/guardring.py` with the ring spec `p:VSS:nwell,diff` (`::sp::layout::RINGS`):
closed, contacts within the pitch (longest spacing 0.34 um), Metal1, on VSS's net alone - pass. **No n-well ring round XDP**: its tub is
the VDD n-well itself, with an n+ tie 0.30 um from each p+ stripe on both long sides (eleven n+
stripes); a ring would change the tub that the schematic, the ESD model's `dsub_2kv_mod` area
and the extracted view describe (`lib/geometry.tcl`), and the hole current of the vertical
p+/n-well/p-sub transistor goes to the p+ guard ring, which is its collector, whatever n-well is
around. (An n-well electron collector would belong round XDN, the injector on a negative
excursion; the kit's latch-up rules do not ask for one and the tile's CMOS is far away: not
drawn.)

**Extracted view** `dcpad.ext.spice`, subckt `dcpad PAD VDD VSS` (Magic R+C, 159 resistors):
each p+ stripe `spd_pn nf=1 w=25 l=1.26`, the tub `spd_nw` with its drawn size
(`models/stackpad.lib`), XDN `spd_dvss nf=1 w=200 l=1.26` (`models/padcell.lib`), resistors
`{max(R, spd_rmin)} ac=R`, capacitances of the plain extraction lumped at each net's root (PAD-VSS
207 fF, VDD-VSS 113 fF, PAD-VDD 101 fF: the 0.87 um Metal1 fingers side by side). `clamp_hbm`
loads both libraries (section esd), so its `-view extracted` can include this file in place
of `clamp/dcpad.spice` (not wired yet;
`clamp_leak` would also need `stackpad.lib leak`). Magic's `extresist` segfaults on the
`ndiode` (magic 8.3.629, as on metal resistors, issue #528): in the copy extresist sees, the n+
stripe and its contacts are erased and its Metal1 column closed (`::sp::layout::magic_rc`'s edits
after the plain extraction); XDN goes back as one `spd_dvss` from the VSS node to the PAD node
nearest the stripe's centre (one device on purpose: the `dantenna` corner term), the tub from
the VDD node to the VSS node nearest the tub's centre.

**Results** (`dcpad_layout`): Magic DRC 0 (also with the `drc(full)` style), KLayout full deck 0
(main, maximal with the recommended rules, antenna), LVS "Circuits match uniquely" with pins
PAD VDD VSS and sizes (10 -> 1 merged `dpantenna`, 1 `dantenna`), guard ring pass. DC at the 2 kV
peak current, tt, 27 C, VDD = VSS = 0 (`extracted_dc` in `signoff.txt`):

| | +1.333 A into PAD | -1.333 A |
|---|---|---|
| schematic (`clamp/dcpad.spice`) | +2.230 V | -2.118 V |
| extracted | +2.626 V | -2.242 V |

The positive path's +0.40 V (0.30 ohm) is mostly the Metal1 run from each p+ stripe's middle,
where extresist lets the stripe's current into its Metal1, to the two anode straps (2.3 and 1.5
ohm per stripe branch): the single-injection artefact of the stack's extraction. With the
stack's own finger plan (Metal1 0.40 um, one via row) it was +0.55 V; 3+3 narrower straps gave
+0.44 V. The schematic hbm_peak of the DC pad is 6.09 V at tt against 11.2 V.

Two things found on the way: the pad landing fails the recommended Pad.fR unless the plate
reaches 7 um past the opening (the first plate had 5 um); and Magic's cut arrays of two via
regions less than about 1.4 um apart came out interleaved in the GDS (1152 V3.b errors when one
anode strip ran 0.6 um under a cathode strap): the anode blocks stop 1.5 um short of the
cathode straps.

**Planted fault** `nshort` (`tests/faults/dcpad_nshort.tcl` on a copy of the generator, issue
45): the n+ stripe drawn 180 um (10 % short). LVS: "Netlists match
uniquely with property errors", `lvs_problem	property w: layout dantenna:2 0.00018, schematic
dantenna:DN_1 0.0002 (delta=10.5%, cutoff=1%)` (judge_comp now names every mismatch netgen
lists) -> FAIL, exit 1. The command takes no `-fault` (refused with its usage). A short, an
open and a spacing cut on a copy of the drawn cell: section "Planted faults on the blocks".

**Times** (8-core machine, `taskset -c 2-7`): `dcpad_layout` 47 s (KLayout deck 38 s, the rest
under 10 s); the nshort copy with `-drc 0` 8 s; `tests/dcpad_layout.test` 46 s (before issue 45).
