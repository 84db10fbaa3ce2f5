* expect: device 'sg13_lv_nmos' is not one Magic extracts
* planted: a low-voltage FET (not the hv device the clamp is specified in)
.subckt clamp VDD VSS
XR1 VDD r1  VSS rhigh w=0.5u l=42u
XR2 r1  r2  VSS rhigh w=0.5u l=42u
XR3 r2  r3  VSS rhigh w=0.5u l=42u
XR4 r3  r4  VSS rhigh w=0.5u l=42u
XR5 r4  r5  VSS rhigh w=0.5u l=42u
XR6 r5  r6  VSS rhigh w=0.5u l=42u
XR7 r6  r7  VSS rhigh w=0.5u l=42u
XR8 r7  r8  VSS rhigh w=0.5u l=42u
XR9 r8  r9  VSS rhigh w=0.5u l=42u
XR10 r9  r10 VSS rhigh w=0.5u l=42u
XR11 r10 r11 VSS rhigh w=0.5u l=42u
XR12 r11 r12 VSS rhigh w=0.5u l=42u
XR13 r12 r13 VSS rhigh w=0.5u l=42u
XR14 r13 r14 VSS rhigh w=0.5u l=42u
XR15 r14 r15 VSS rhigh w=0.5u l=42u
XR16 r15 X   VSS rhigh w=0.5u l=42u
XC1 X VSS cap_cmim w=18.5u l=18.5u
XMP1 N1 X VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XRN1 N1  n1a VSS rhigh w=0.5u l=42u
XRN2 n1a n1b VSS rhigh w=0.5u l=42u
XRN3 n1b n1c VSS rhigh w=0.5u l=42u
XRN4 n1c VSS VSS rhigh w=0.5u l=42u
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN2 N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMP3 G N2 VDD VDD sg13_hv_pmos w=50u l=0.45u ng=5
XMN3 G N2 VSS VSS sg13_lv_nmos w=10u l=0.45u ng=2
XRG G VSS VSS rhigh w=0.5u l=34u
XMB VDD G VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=100
.ends clamp
