* dcpad.spice -- protected DC pad: dual diode (issue 4, design review c).
* Hand-written.  Devices from models/padcell.lib (load section esd or leak):
*   XDP  p+/n-well diode pad -> VDD : 10 stripes 25 um x 1.26 um (315 um^2 p+),
*        one n-well tub 23.8 x 27.24 um (lib/geometry.tcl, ::sp::geom::diode 10 25 1.26)
*   XDN  n+/p-sub diode VSS -> pad  : ONE n+ stripe 200 um x 1.26 um (252 um^2 n+).
*        One device on purpose: the kit's reverse-fitted dantenna has a
*        soft-breakdown corner term (dcorner, 4 corners per device) that gives
*        0.47 nA per device at 3.3 V and 27 C whatever its size; ten fingers
*        would leak 4.7 nA (leak_27 allows 1 nA per pad).  Laid out as one
*        straight stripe (clamp/magic/dcpad.tcl): Magic takes a diode's w and
*        l from its bounding box, so a ring would not extract as 200 x 1.26.
* The p-sub is VSS.  The RC rail clamp (clamp.spice) sits between VDD and VSS.
* Positive zap pad->VSS: pad -> XDP -> VDD -> clamp -> VSS.
* Negative zap:          VSS -> XDN -> pad.
.subckt dcpad PAD VDD VSS
XDP PAD VDD VSS spd_dvdd nf=10 w=25 l=1.26 wnw=23.800 lnw=27.240 anw=648.312 pnw=102.080
XDN VSS PAD spd_dvss nf=1 w=200 l=1.26
.ends dcpad
