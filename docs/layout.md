# Layout and sign-off (issue 5)

How the stack layouts are drawn, checked and extracted, and what the extracted view is.
Commands (all through the driver, each an exit code):

```
tclsh stackpad layout  STACK [-fault F]            draw (Magic Tcl) -> build/stacks/<name>/layout/<name>.{mag,gds,png}
tclsh stackpad drc     STACK [-deck full|magic|both]
tclsh stackpad lvs     STACK
tclsh stackpad guard   STACK
tclsh stackpad pex     STACK                       -> build/stacks/<name>/<name>.ext.spice (-view extracted)
tclsh stackpad signoff STACK [-form F] [-corners C] all of it + the benches on both views
                                                   -> build/stacks/<name>/layout/signoff.md
```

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
feed of diode j+1 - no lateral bus. Strips (Metal3..TopMetal1 with via farms) join the
string ends; the PAD and RET plates are TopMetal1+TopMetal2 (pins on TopMetal2), SENSE a
TopMetal1 tap, SUB the guard ring.

**Why straps and narrow Metal1.** The first plan (metal straps along the fingers to side
buses, Metal1..Metal3 0.87 um wide, 0.24 um apart) extracted 81 fF of anode-cathode
sidewall capacitance per diode (the kit's Metal1 sidewall coefficient: 28.7/(s-0.057)
aF/um = 157 aF/um at 0.24 um) and a 4x4 cpad_2g4 of 235 fF at tt. Narrow Metal1 fingers
with crossing straps starting at Metal3 (Metal3-over-Metal1 23 aF/um^2 instead of 67 for
Metal2) brought it to 35 fF per diode. The strap plan (`::lay::stack::rules`) picks the
strap count, Metal1 width and strap metals that carry the current (below) with the least
estimated coupling.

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
  strap interval's current, 0.042 A), 2+2 straps per diode on Metal3..Metal4, 3.41 um wide
  (0.667 A each), 5 Via1 per crossing needed (8 placed). TOP/RET strips 5 um of
  Metal3..TopMetal1; force metal 4 um of TopMetal1 (3.3 um needed).
- A stack whose fingers cannot carry their share is refused with a clear error (e.g. 2
  fingers of 5 um: "no strap plan carries 0.667 A per finger ...").

## Guard ring

A closed p+ substrate-tap ring (psd Activ 0.80 um, a contact row all round, Metal1 over
it) around every stack, tied to SUB (the SUB pin is on the ring's Metal1). The latch-up rules
of the kit (LU.a..LU.d1) ask for no n-well ring here (LU.a: every p+ within 20 um of an n-well
tie - the n+ stripes are 0.30 um away; the I/O guidelines' double rings concern MOS output
buffers), so there is none. Check (`layout/guardring.py`, KLayout): for the ring spec
`p:SUB:nwell,diff` it proves (1) a merged polygon of p+ tap (Activ and pSD outside NWell) has a
hole, (2) every NWell and every other Activ shape lies inside that hole, (3) every point of
the ring is within 3 um of a contact (LU.c1/LU.d1: at most 6 um of tie without a contact) and
the ring is covered by Metal1 over its whole length, (4) the ring's net, traced
Activ-Cont-Metal1-...-TopMetal2 and named by the pin labels, is SUB.

## DRC

`stackpad drc`: the kit's KLayout deck `run_drc.py` in its full form: main rules + extra
(maximal) rules + `--antenna`, `--no_density` (density and fill wait for the tile), run
with `build/venv` python (or `/opt/eda/bin/python`); the violations are counted in the result
database (`*.lyrdb`) and the log must show that the maximal and antenna parts ran. Magic DRC
(`drc check`, the kit's Magic deck) runs beside it. The 4x4, 12x12 and 16x16 are clean on
both.

## LVS: SENSE and PAD

In the schematic PAD and SENSE are one node except for the force metal (`Rforce PAD SENSE
0.033`). The layout draws that force metal as a TopMetal1 strap marked as a metal resistor
(Magic type `rm6`, GDS TopMetal1 + its resistor marker), 4 um wide and RFORCE / 18 mOhm/sq =
1.83 squares long. Magic extracts it as a resistor PAD-SENSE of 0.033 ohm, so PAD and SENSE
are two nets in both netlists and netgen compares them pin by pin; the SENSE tap leaves the
top strip on the SENSE side of the marker.

The LVS schematic is `::sp::netlist::stack d lvs` (`tclsh stackpad netlist` gives the
simulation form): the same subcircuit with each diode written as `fingers` kit `dpantenna`
devices (w = finger_w, l = finger_l). Magic's deck has no device for the n-well/p-substrate
junction, so the LVS netlist has none either: SUB connects to the guard ring only, and netgen
reports it as a disconnected pin on both sides (matched). The ring check above is what proves
SUB. netgen exits 0 whatever the result: `comp.out` is judged - the final verdict must be
"Circuits match uniquely", and property errors, pin-list changes and black boxes of any cell
that is not a kit device are failures.

## Extracted view

`stackpad pex` runs Magic's extraction with R and C (`extract all`, `extresist`,
`ext2spice extresist on`) on the drawn cell and writes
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
  leakage deck does not converge). The resistors are written `{max(value, spd_rmin)}` with
  `spd_rmin` = 0 in section esd and 10 kohm in section leak, where the resolution is 7e-20 A and
  a nA leakage current drops less than 0.1 mV.

## Planted faults (tests/layout_stack.test)

| fault | cell | caught by |
|---|---|---|
| one series diode (F1_2) shorted by a Metal3 bar | 4x4 | LVS fails; extracted cpad_2g4 at ss 216.6 fF > 200 fF (checker fails). At tt (199.2 fF) and ff (188.8 fF) the row still passes: the 4x4's capacitance is set by the tubs on the internal nodes as much as by the series chain (design review f), so losing one of four diodes raises it by 12 % only; ss (125 C) has the largest junction capacitance and breaks. |
| series node f1_1 cut in the gap between two diodes | tiny | LVS fails |
| Metal1 finger 0.12 um from its neighbour | tiny | Magic DRC (M1.b, M1.e) and KLayout DRC (M1.b) fail |
| no guard ring (one small substrate tap keeps SUB) | tiny | guard-ring check fails; LVS still matches |
| one p+ finger 20 % short | tiny | LVS property error |

`tiny` = `tests/cases/layout/tiny.stack` (2 diodes per string, 8 fingers of 12 um: small
and fast; 12 um is about the shortest finger the HBM rule can strap).

## Results (view=extracted beside schematic, short forms)

| stack | cell incl. pins (um) | area (um^2) | inside ring (um) | cpad_2g4 tt/ss/ff (fF) sch -> ext | hbm_peak tt/ss/ff (V) sch -> ext |
|---|---|---|---|---|---|
| s4x4 | 60.1 x 125.5 | 7543 | 57.1 x 100.4 | 146.0/160.4/139.1 -> 177.3/192.7/167.9 | 10.43/10.15/10.60 -> 11.70/11.40/11.89 |
| s12x12 | 60.1 x 294.8 | 17721 | 57.1 x 269.7 | 122.0/138.8/118.8 -> 145.0/165.8/140.1 | - |
| s16x16 | 60.1 x 379.4 | 22809 | 57.1 x 354.4 | 122.7/146.2/119.3 -> 145.2/176.4/141.0 | - |

rl_5g extracted (4x4): 17.2/16.5/17.7 dB (limit 15). leak_125 extracted 2.50 nA at every corner
(limit 50). Where the capacitance comes from (4x4, tt): 35 fF anode-cathode per diode (Metal1
finger sidewalls ~20 fF, straps and pads the rest), 9-12 fF of the SENSE and RET nets to the
substrate (strips, straps, plates).

**hbm_peak fails after extraction** (11.4-11.9 V against 11.2 V). The schematic leaves
0.6 V at ff for all interconnect; at 1.28 A peak that is 0.47 ohm from PAD to RET. The
extraction finds about 1.2 ohm: roughly 0.25 ohm per diode (the strap run of one diode height
between diode j and j+1, Via1/Via2 at the crossings at 9 ohm per cut, contacts at 17 ohm per
cut) and 0.1 ohm in the force metal and strips. Variants tried (straps from Metal2, wider and
thicker straps up to TopMetal1, three or more strap pairs, wider Metal1 at the crossings) moved
hbm_peak by 0.03 to 0.3 V while adding 3 to 12 fF at ss, where cpad_2g4 has 7 fF left; the
terminal strips on TopMetal1 with via farms (now drawn) took 0.2 V off. Part
of the extracted resistance is an artefact of extresist (each finger's current enters its
Metal1 at a single point) and part (contacts, ~0.06 ohm per diode) is already inside the
ESD diode model's fitted rs; neither covers the gap. With this stack (4 x 8 fingers of
23.12 um) the two rows cannot both pass after layout; the choice belongs to the stack
(issue 3: more finger area per diode lowers rs and raises C) or to the hbm_peak limit's
owner.

## Wall times (8-core machine; tests under `taskset -c 0,1`)

- `tclsh stackpad signoff tests/cases/stacks/s4x4.stack` (3 corners, sp + leak + hbm on both
  views, full DRC): 81 s.
- full KLayout deck: 27 s (4x4), 20 s (tiny), ~45 s (16x16); Magic DRC, LVS, extraction
  under 2 s each.
- `TESTS='layout_*.test' taskset -c 0,1 tclsh tests/all.tcl`: about 90 s.
