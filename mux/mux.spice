* mux.spice -- one Kelvin-sense mux slice (issue 7).  Hand-written; sizing in
* docs/mux-review.md.  Kit devices only, named and parametrised as Magic
* extracts them (ihp-sg13g2-extract.tech: hvnfet -> sg13_hv_nmos, hvpfet ->
* sg13_hv_pmos, d g s b, w l; netgen adds parallel fingers' w):
*
*   A  stack side (the stack's Kelvin sense node)
*   B  shared sense pad (common to all slices)
*   SEL  select, logic level from the scan register's update latch (1 = on)
*   VDD  3.3 V; n-wells of the pmos devices
*   VSS  ground; p-substrate
*
*   SEL -> inverter -> ENB -> inverter -> EN        (local gate drivers)
*   transmission gate A-B: nmos gate EN (16 fingers x 10 um, L 0.6 um),
*                          pmos gate ENB (26 fingers x 10 um, L 0.4 um)
.subckt sp_mux A B SEL VDD VSS
* gate drivers
XND1 ENB SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPD1 ENB SEL VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XND2 EN  ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPD2 EN  ENB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
* transmission gate
XNS A EN  B VSS sg13_hv_nmos w=160u l=0.6u ng=16
XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26
.ends sp_mux
