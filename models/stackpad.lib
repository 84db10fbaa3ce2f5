* stackpad.lib -- simulation view of one stack diode (p+/n-well, SG13G2).
*
* One subcircuit, three model sections; which one a bench loads is a design
* decision written down in docs/design-review.md (section a):
*
*   .lib stackpad.lib esd   conduction, capacitance, RF, HBM/TLP, harmonics
*       p+/n-well junction : diodevdd_mod (sg13g2_esd.lib), fitted for
*                            conduction on a 1.26 um x 27.78 um p+ stripe;
*                            area scaling (rs/area), so the stripe width
*                            finger_l should stay near 1.26 um.
*       n-well/p-sub       : dsub_2kv_mod (sg13g2_esd.lib), area = n-well area.
*   .lib stackpad.lib rf    S-parameters (stack_sp): the junctions of section
*                            esd; the extracted metal's DC resistance floored
*                            at 10 ohm, its AC resistance as extracted (below).
*   .lib stackpad.lib rf_ddnw  the tub-model variant of section rf (stack_sp
*                            reports cpad_2g4 with it beside the row; docs/
*                            design-review.md g): the p+/n-well junction and
*                            metal of section rf, the n-well/p-sub junction
*                            ddnwpsub (diodes.lib, area and sidewall) instead
*                            of dsub_2kv_mod (area only).
*   .lib stackpad.lib dc    operating points at tight tolerances (stack_harm's
*                            start): the junctions of section esd, the
*                            extracted metal floored at 100 ohm (below).
*   .lib stackpad.lib esd_ddnw, dc_ddnw  sections esd and dc with ddnwpsub
*                            tubs: stack_harm's second tub model (issue 43).
*   .lib stackpad.lib leak  reverse leakage over temperature
*       p+/n-well junction : dpantenna (diodes.lib), fitted -15..1 V,
*                            -40..125 C, per finger w x l, m = fingers.
*       n-well/p-sub       : ddnwpsub (diodes.lib), fitted for reverse bias.
*
*   .lib stackpad.lib rf_hot, rf_ddnw_hot  the hot bound (issue 43, design
*                            review g, stack/bench/tub.tcl): sections rf and
*                            rf_ddnw with a linear capacitor C_hot from every
*                            tub's cathode to SUB, spd_hot_a*anw +
*                            spd_hot_p*pnw + spd_hot_k (the bench sets the
*                            three after loading the section): stack_sp above
*                            27 C lifts each tub from the kit model's own
*                            capacitance there to the bound, its conduction
*                            the kit's.  Apart from rf and rf_ddnw, whose
*                            decks stay as they were: a zero-valued C_hot in
*                            them changed the sparse matrix's order and the
*                            extracted 16x16's operating point fell back to a
*                            transient op in one element order (issue 43).
*
*   .lib stackpad.lib metal  sp_rtm1, the force metal (a TopMetal1 strap drawn
*                            as the kit's res_topmetal1); every section above
*                            includes it.
*
* Every section needs the kit's  .lib cornerDIO.lib dio_tt  (or another dio_*
* section) loaded by the bench.  Pins: A anode (p+), C cathode (n-well), SUB.
* Parameters (um, um^2): nf fingers, w finger width, l finger length,
* wnw/lnw n-well tub size, anw/pnw its area and perimeter, xd the PWell:block
* gap around the tub (issue 44; 0 = none; lib/geometry.tcl).  ddnwpsub takes
* xd; dsub_2kv_mod has no such parameter, so the sections with it ignore xd.

.lib esd
.lib stackpad.lib esd_junctions
* Metal resistors of the extracted view are written R a b {max(value, spd_rmin)}
* ac=value: as extracted here (DC and AC); raised to 100 kOhm in the leak section
* and, for DC only, to 10 ohm in the rf section (see there).
.param spd_rmin=0
.endl esd

.lib rf
.lib stackpad.lib esd_junctions
* The DC currents in the extracted metal of a stack are the tubs' leakage
* (1.7e-19 A at -40 C .. 7.5 nA per tub at 125 C): a milliohm resistor drops
* 1e-16 V at 27 C, below what double precision resolves beside node voltages
* of a tenth of a volt, and a 1000 S metal conductance eliminated next to a
* p+ finger's junction (3e-12 S at 27 C) leaves a rounding error of
* 1.1e-16 x 1000 S = 1e-13 S in the Newton matrix: the extracted long
* strings' operating point depended on Magic's element order (in the fifth
* digit of cpad_2g4 even with the deck's reference at the string's
* potential) and had no solution at reltol 1e-4 (issue 14; design review f).
* For the operating point each metal resistor is at least 10 ohm, the size
* of a finger's own series resistance (diodevdd_mod rs/area = 9.95 ohm), so
* it adds no conductance the devices do not already have; at 125 C the
* largest metal current (about 110 nA, 15 tubs) drops 1.1 uV on it.  The AC
* (S-parameter) analysis uses each resistor's extracted value (ac=).
* With these dsub_2kv_mod tubs the floor is 100 ohm, the dc section's (issue
* 43: stack_sp runs this section at every corner since; at 10 ohm the
* extracted 16x16's operating point at tt fell back to a transient op at
* reltol 1e-5, tests/stack_sp_op.test, and converges at 100 ohm); the largest
* metal current then drops 11 uV at 125 C.  Section rf_ddnw keeps 10 ohm.
.param spd_rmin=100
.endl rf

.lib rf_ddnw
.lib stackpad.lib esd_junctions_ddnw
* section rf with the tub junction of section leak (ddnwpsub, w/l = tub):
* the S-parameter bench's variant (design review g); DC floor as in rf.
.param spd_rmin=10
.endl rf_ddnw

.lib esd_ddnw
.lib stackpad.lib esd_junctions_ddnw
* section esd with the tub junction of section leak (ddnwpsub, w/l = tub):
* the harmonic bench's second tub model (issue 43; design review g, 'One rule
* for every row'); the metal as extracted, as in esd.
.param spd_rmin=0
.endl esd_ddnw

.lib dc_ddnw
.lib stackpad.lib esd_junctions_ddnw
* section dc with ddnwpsub tubs: the operating point of section esd_ddnw's
* transient (the floating string nodes settle on these tubs' leakage).
.param spd_rmin=100
.endl dc_ddnw

.lib dc
.lib stackpad.lib esd_junctions
* The operating point of a large-signal bench at tight tolerances (stack_harm:
* reltol 1e-5, abstol 1e-15, vntol 1e-9; issue 14, design review e).  At 27 C
* a finger's p+/n-well junction near 0 V conducts 3 pS (24 pS for the 8-finger
* diode) and the Newton matrix's rounding at a node beside a series
* conductance G is about u x G / g relative (u = 1.1e-16): at the rf floor
* (10 ohm, 0.1 S per extracted finger) 3.7e-6, within a factor of 3 of reltol
* 1e-5, and the extracted long strings' operating point converged by chance or
* not at all.  The DC currents in the metal are the tubs' leakage (at most
* about 110 nA, 125 C): here each metal resistor is at least 100 ohm
* (u x G / g = 3.7e-7), which moves a node by at most 11 uV at 125 C and
* 1.2e-10 V at 27 C.  The bench removes the junction's own series resistance
* for the operating point for the same reason (see stack/bench/harm.tcl).
* Transients use section esd (the metal as extracted).
.param spd_rmin=100
.endl dc

.lib rf_hot
.lib stackpad.lib esd_junctions_hot
.param spd_rmin=100
.param spd_hot_a=0 spd_hot_p=0 spd_hot_k=0
.endl rf_hot

.lib rf_ddnw_hot
.lib stackpad.lib esd_junctions_ddnw_hot
.param spd_rmin=10
.param spd_hot_a=0 spd_hot_p=0 spd_hot_k=0
.endl rf_ddnw_hot

.lib esd_junctions
.lib stackpad.lib metal
* the junctions of sections esd, rf and dc
.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92 xd=0
D_pn  A   C diodevdd_mod area={nf*w*l}
D_sub SUB C dsub_2kv_mod area={anw} pj={pnw}
.ends spd_pnw
* The same two junctions apart, for the extracted view (issue 5,
* docs/layout.md): one spd_pn per extracted p+ finger (each at its own node
* of the extracted metal network), one spd_nw per n-well tub (its area and
* perimeter as drawn).  spd_pnw = spd_pn + spd_nw.
.subckt spd_pn A C nf=1 w=23.12 l=1.26
D_pn  A   C diodevdd_mod area={nf*w*l}
.ends spd_pn
.subckt spd_nw C SUB wnw=20 lnw=26 anw=520 pnw=92 xd=0
D_sub SUB C dsub_2kv_mod area={anw} pj={pnw}
.ends spd_nw
.endl esd_junctions

.lib esd_junctions_ddnw
.lib stackpad.lib metal
* the junctions of section rf_ddnw: diodevdd_mod as in esd_junctions, the
* tub as ddnwpsub (diodes.lib; pins NWell bn; ab = w x l, pb = 2 (w + l))
.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92 xd=0
D_pn  A   C diodevdd_mod area={nf*w*l}
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}
.ends spd_pnw
.subckt spd_pn A C nf=1 w=23.12 l=1.26
D_pn  A   C diodevdd_mod area={nf*w*l}
.ends spd_pn
.subckt spd_nw C SUB wnw=20 lnw=26 anw=520 pnw=92 xd=0
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}
.ends spd_nw
.endl esd_junctions_ddnw

.lib esd_junctions_hot
.lib stackpad.lib metal
* the junctions of esd_junctions with the hot bound's C_hot on every tub
.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92 xd=0
D_pn  A   C diodevdd_mod area={nf*w*l}
D_sub SUB C dsub_2kv_mod area={anw} pj={pnw}
C_hot C SUB {spd_hot_a*anw + spd_hot_p*pnw + spd_hot_k}
.ends spd_pnw
.subckt spd_pn A C nf=1 w=23.12 l=1.26
D_pn  A   C diodevdd_mod area={nf*w*l}
.ends spd_pn
.subckt spd_nw C SUB wnw=20 lnw=26 anw=520 pnw=92 xd=0
D_sub SUB C dsub_2kv_mod area={anw} pj={pnw}
C_hot C SUB {spd_hot_a*anw + spd_hot_p*pnw + spd_hot_k}
.ends spd_nw
.endl esd_junctions_hot

.lib esd_junctions_ddnw_hot
.lib stackpad.lib metal
* the junctions of esd_junctions_ddnw with the hot bound's C_hot on every tub
.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92 xd=0
D_pn  A   C diodevdd_mod area={nf*w*l}
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}
C_hot C SUB {spd_hot_a*anw + spd_hot_p*pnw + spd_hot_k}
.ends spd_pnw
.subckt spd_pn A C nf=1 w=23.12 l=1.26
D_pn  A   C diodevdd_mod area={nf*w*l}
.ends spd_pn
.subckt spd_nw C SUB wnw=20 lnw=26 anw=520 pnw=92 xd=0
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}
C_hot C SUB {spd_hot_a*anw + spd_hot_p*pnw + spd_hot_k}
.ends spd_nw
.endl esd_junctions_ddnw_hot

.lib leak
.lib stackpad.lib metal
.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92 xd=0
X_pn  A C   dpantenna w={w*1e-6} l={l*1e-6} m={nf}
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}
.ends spd_pnw
.subckt spd_pn A C nf=1 w=23.12 l=1.26
X_pn  A C   dpantenna w={w*1e-6} l={l*1e-6} m={nf}
.ends spd_pn
.subckt spd_nw C SUB wnw=20 lnw=26 anw=520 pnw=92 xd=0
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}
.ends spd_nw
* Extracted metal resistors (milliohms) next to fA junction currents cannot
* meet abstol=1e-18 in double precision (3.3 V x 2e-16 / 0.01 ohm = 7e-14 A):
* the leakage view raises each to 100 kOhm, where the resolution is 7e-21 A
* per resistor.  10 kOhm (7e-20 A) was enough until issue 15 cut the contact
* rows into pieces: a series node of the extracted 12x12 and 16x16 then holds
* a few hundred resistors, their rounding adds up past abstol, and the -40 C
* operating point (tubs at 1.7e-19 A) had no solution (gmin and source
* stepping failed, a transient op refused).  At 125 C the largest metal
* current is about 110 nA (15 tubs): 11 mV across one floored resistor at
* most; the extracted 16x16's leak_125 moves 0.09 % (8.892 -> 8.885 nA) and
* its leak_27 0.03 % from 10 kOhm (docs/layout.md).
.param spd_rmin=1e5
.endl leak

.lib metal
* sp_rtm1 -- the stack's force metal (lib/netlist.tcl): a TopMetal1 strap
* drawn as the kit's metal resistor res_topmetal1 (its LVS device: w and l in
* um, lib/kitlvs.tcl), which the kit gives no simulation model.  R = 18 mOhm
* per square (the kit's TopMetal1 sheet resistance in its extraction table,
* lib/netlist.tcl RSQ_TM1; tests/input.test holds the two equal) x l / w.
* Included by every section that defines spd_pnw.
.subckt sp_rtm1 PLUS MINUS w=4 l=7.335
R1 PLUS MINUS {0.018*l/w}
.ends sp_rtm1
.endl metal
