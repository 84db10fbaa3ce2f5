* padcell.lib -- simulation view of the protected DC pad's dual diode (issue 4).
*
* Same scheme as stackpad.lib (design review a): one subcircuit per device,
* two model sections.  Which section a bench loads is written down in
* docs/clamp-review.md (section "pad cell").
*
*   .lib padcell.lib esd    conduction (HBM, TLP): the kit's ESD diode models
*       spd_dvdd  p+/n-well, pad -> VDD : diodevdd_mod, area = nf*w*l (um^2),
*                 n-well/p-sub (VSS -> VDD): dsub_2kv_mod, area = anw, pj = pnw
*       spd_dvss  n+/p-sub,  VSS -> pad : diodevss_mod, area = nf*w*l (um^2)
*       (both fitted on 1.26 um wide stripes, kit diodevdd_2kv/diodevss_2kv;
*        area scaling of is, rs, ikf, cj0 -> keep l near 1.26 um)
*   .lib padcell.lib leak   reverse leakage over temperature
*       spd_dvdd  dpantenna per finger (w x l, m = nf) + ddnwpsub for the tub
*       spd_dvss  dantenna  per finger (w x l, m = nf)
*
* Both sections need the kit's  .lib cornerDIO.lib dio_tt  loaded by the bench.
* LVS sees (Magic, ihp-sg13g2-extract.tech): dpantenna / dantenna devices with
* w l per finger and the n-well.
* Pins: spd_dvdd A (p+ = pad) C (n-well = VDD) SUB (p-sub = VSS)
*       spd_dvss A (p-sub = VSS) C (n+ = pad)
* Parameters (um, um^2): nf fingers, w finger width (stripe length), l finger
* length (stripe width), wnw/lnw n-well tub, anw/pnw its area and perimeter.

.lib esd
.subckt spd_dvdd A C SUB nf=10 w=25 l=1.26 wnw=23.8 lnw=27.24 anw=648.3 pnw=102.1
D_pn  A   C diodevdd_mod area={nf*w*l}
D_sub SUB C dsub_2kv_mod area={anw} pj={pnw}
.ends spd_dvdd
.subckt spd_dvss A C nf=10 w=25 l=1.26
D_np  A   C diodevss_mod area={nf*w*l}
.ends spd_dvss
.endl esd

.lib leak
.subckt spd_dvdd A C SUB nf=10 w=25 l=1.26 wnw=23.8 lnw=27.24 anw=648.3 pnw=102.1
X_pn  A C   dpantenna w={w*1e-6} l={l*1e-6} m={nf}
X_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6}
.ends spd_dvdd
.subckt spd_dvss A C nf=10 w=25 l=1.26
X_np  A C   dantenna  w={w*1e-6} l={l*1e-6} m={nf}
.ends spd_dvss
.endl leak
