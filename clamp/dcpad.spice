* dcpad.spice -- protected DC pad: dual diode (issue 4, design review c).
* Hand-written.  Devices from models/padcell.lib (load section esd or leak):
*   XDP  p+/n-well diode pad -> VDD : 10 stripes 25 um x 1.26 um (315 um^2 p+),
*        one n-well tub 23.8 x 27.24 um (lib/geometry.tcl, ::sp::geom::diode 10 25 1.26)
*   XDN  n+/p-sub diode VSS -> pad  : 10 stripes 25 um x 1.26 um (315 um^2 n+)
* The p-sub is VSS.  The RC rail clamp (clamp.spice) sits between VDD and VSS.
* Positive zap pad->VSS: pad -> XDP -> VDD -> clamp -> VSS.
* Negative zap:          VSS -> XDN -> pad.
.subckt dcpad PAD VDD VSS
XDP PAD VDD VSS spd_dvdd nf=10 w=25 l=1.26 wnw=23.800 lnw=27.240 anw=648.312 pnw=102.080
XDN VSS PAD spd_dvss nf=10 w=25 l=1.26
.ends dcpad
