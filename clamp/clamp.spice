* clamp.spice -- RC-triggered rail clamp VDD-VSS, SG13G2 3.3 V devices (issue 4).
* Hand-written; sizing in docs/clamp-review.md.  Kit devices only, named and
* parametrised as Magic extracts them (ihp-sg13g2-extract.tech; checked by
* ::sp::clamp::lint, clamp/bench/lib.tcl):
*   sg13_hv_nmos / sg13_hv_pmos  d g s b    w l ng  (hvnfet / hvpfet)
*   rhigh                        1 2 bn     w l     (xres; bn = p-sub = VSS)
*   cap_cmim                     PLUS MINUS w l     (mimcap Metal5-TopMetal1)
*
*  VDD --[R: 16 x rhigh 0.5u x 20u in series, 1.04 MOhm]-- X --[C: cap_cmim 18.5u x 18.5u, 0.516 pF]-- VSS
*  tau = R*C = 0.54 us (tt)
*  detector: MP1 (source VDD, gate X; 3/0.675 um: W/L of the first 2/0.45, gate
*            area 2.03 um^2 for the antenna rule Ant.b on X, which carries the MIM plate) with a 0.54 MOhm rhigh load (RN1..RN4)
*            -> N1 high when VDD - X exceeds about |Vtp| (an absolute lag,
*            not VDD/2: slow ramps at low VDD cannot trip it)
*  N1 -> INV2 (MP2/MN2) -> N2 -> INV3 (MP3/MN3) -> G -> big nMOS MB (drain VDD, source VSS)
*  RG (110 kOhm rhigh) holds G at VSS while VDD is below the inverters' threshold.
*  ESD (fast VDD rise): X lags at VSS, G follows VDD, MB on until X catches up.
*  Steady state: X = VDD, N1 = 0, N2 = VDD, G = 0: MB off.
* The trigger resistor is 16 equal series segments XR1..XR16 so that the
* layout draws the same sixteen devices (netgen compares them one by one).
.subckt clamp VDD VSS
* RC detector
XR1 VDD r1  VSS rhigh w=0.5u l=20u
XR2 r1  r2  VSS rhigh w=0.5u l=20u
XR3 r2  r3  VSS rhigh w=0.5u l=20u
XR4 r3  r4  VSS rhigh w=0.5u l=20u
XR5 r4  r5  VSS rhigh w=0.5u l=20u
XR6 r5  r6  VSS rhigh w=0.5u l=20u
XR7 r6  r7  VSS rhigh w=0.5u l=20u
XR8 r7  r8  VSS rhigh w=0.5u l=20u
XR9 r8  r9  VSS rhigh w=0.5u l=20u
XR10 r9  r10 VSS rhigh w=0.5u l=20u
XR11 r10 r11 VSS rhigh w=0.5u l=20u
XR12 r11 r12 VSS rhigh w=0.5u l=20u
XR13 r12 r13 VSS rhigh w=0.5u l=20u
XR14 r13 r14 VSS rhigh w=0.5u l=20u
XR15 r14 r15 VSS rhigh w=0.5u l=20u
XR16 r15 X   VSS rhigh w=0.5u l=20u
XC1 X VSS cap_cmim w=18.5u l=18.5u
* detector: PMOS sense, resistor load
XMP1 N1 X VDD VDD sg13_hv_pmos w=3u l=0.675u ng=1
XRN1 N1  n1a VSS rhigh w=0.5u l=42u
XRN2 n1a n1b VSS rhigh w=0.5u l=42u
XRN3 n1b n1c VSS rhigh w=0.5u l=42u
XRN4 n1c VSS VSS rhigh w=0.5u l=42u
* inverter 2
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN2 N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
* inverter 3 (gate driver)
XMP3 G N2 VDD VDD sg13_hv_pmos w=50u l=0.45u ng=5
XMN3 G N2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* gate pull-down: holds G low while VDD is below the inverters' threshold (power-up)
XRG G VSS VSS rhigh w=0.5u l=34u
* big FET: 100 fingers of 20 um
XMB VDD G VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=100
.ends clamp
