* clamp.spice -- RC-triggered rail clamp VDD-VSS, SG13G2 3.3 V devices (issue 4).
* Hand-written; sizing in docs/clamp-review.md.  Kit devices only, named and
* parametrised as Magic extracts them (ihp-sg13g2-extract.tech):
*   sg13_hv_nmos / sg13_hv_pmos  d g s b   w l ng   (hvnfet / hvpfet)
*   rhigh                        1 2 bn    w l      (xres; bn = p-sub = VSS)
*   cap_cmim                     PLUS MINUS w l     (mimcap M5-TopMetal1)
*
*  VDD --[R: 8 x rhigh 0.5u x 20u in series, ~475 kOhm]-- X --[C: cap_cmim 36u x 36u, 1.95 pF]-- VSS
*  tau = R*C ~ 0.93 us (tt)
*  X -> INV1 -> N1 -> INV2 -> N2 -> INV3 -> G -> big nMOS gate (VDD drain, VSS source)
*  ESD (fast VDD rise): X lags at VSS, G follows VDD, big FET on for ~tau*ln2.
*  Power on/steady: X = VDD, N1 = 0, N2 = VDD, G = 0: big FET off.
* The resistor is 8 equal series segments so that the layout draws the same
* eight devices (netgen compares them one by one).  Segment names R1..R8 and
* the parameters on those lines are read by the planted-fault test
* (tests/clamp_fault.test), which cuts each segment's l to a tenth.
.subckt clamp VDD VSS
* RC detector
XR1 VDD r1 VSS rhigh w=0.5u l=20u
XR2 r1  r2 VSS rhigh w=0.5u l=20u
XR3 r2  r3 VSS rhigh w=0.5u l=20u
XR4 r3  r4 VSS rhigh w=0.5u l=20u
XR5 r4  r5 VSS rhigh w=0.5u l=20u
XR6 r5  r6 VSS rhigh w=0.5u l=20u
XR7 r6  r7 VSS rhigh w=0.5u l=20u
XR8 r7  X  VSS rhigh w=0.5u l=20u
XC1 X VSS cap_cmim w=36u l=36u
* inverter 1 (input X)
XMP1 N1 X VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN1 N1 X VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* inverter 2
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1
XMN2 N2 N1 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* inverter 3 (gate driver)
XMP3 G N2 VDD VDD sg13_hv_pmos w=100u l=0.45u ng=10
XMN3 G N2 VSS VSS sg13_hv_nmos w=30u l=0.45u ng=4
* big FET: 100 fingers of 20 um
XMB VDD G VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=100
.ends clamp
