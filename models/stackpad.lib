* stackpad.lib -- simulation view of one stack diode (p+/n-well, SG13G2).
*
* One subcircuit, two model sections; which one a bench loads is a design
* decision written down in docs/design-review.md (section a):
*
*   .lib stackpad.lib esd   conduction, capacitance, RF, HBM/TLP, harmonics
*       p+/n-well junction : diodevdd_mod (sg13g2_esd.lib), fitted for
*                            conduction on a 1.26 um x 27.78 um p+ stripe;
*                            area scaling (rs/area), so the stripe width
*                            finger_l should stay near 1.26 um.
*       n-well/p-sub       : dsub_2kv_mod (sg13g2_esd.lib), area = n-well area.
*   .lib stackpad.lib leak  reverse leakage over temperature
*       p+/n-well junction : dpantenna (diodes.lib), fitted -15..1 V,
*                            -40..125 C, per finger w x l, m = fingers.
*       n-well/p-sub       : ddnwpsub (diodes.lib), fitted for reverse bias.
*
* Both sections need the kit's  .lib cornerDIO.lib dio_tt  (or another dio_*
* section) loaded by the bench.  Pins: A anode (p+), C cathode (n-well), SUB.
* Parameters (um, um^2): nf fingers, w finger width, l finger length,
* wnw/lnw n-well tub size, anw/pnw its area and perimeter (lib/geometry.tcl).

.lib esd
.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92
D_pn  A   C diodevdd_mod area={nf*w*l}
D_sub SUB C dsub_2kv_mod area={anw} pj={pnw}
.ends spd_pnw
.endl esd

.lib leak
.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92
X_pn  A C   dpantenna w={w*1e-6} l={l*1e-6} m={nf}
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6}
.ends spd_pnw
.endl leak
