* scan.spice -- transistor-level cells of the scan register (issue 7).
* Hand-written, static CMOS in the 3.3 V devices, no kit standard cell.
* Kit devices named and parametrised as Magic extracts them (sg13_hv_nmos /
* sg13_hv_pmos, d g s b, w l).  Sizing: docs/mux-review.md (section scan).
* The register itself (sp_scan<N>: N bits + scan-out buffer) is written by
* scan/bench/_scan.tcl (::sp::scan::netlist N) from these cells.
*
* Every cell draws no static current: each node is driven by a complementary
* pair or a transmission gate, no ratioed or precharged node.

* inverter (general)
.subckt sp_inv A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP Y A VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
.ends sp_inv

* inverter, 2x (clock buffers, forward inverters of the storage loops)
.subckt sp_inv2 A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XP Y A VDD VDD sg13_hv_pmos w=2.4u l=0.4u ng=1
.ends sp_inv2

* inverter, weak (feedback of the storage loops: a writing transmission gate
* always overpowers it, so no stored value can write back into its driver)
.subckt sp_invw A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XP Y A VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
.ends sp_invw

* inverter, long channel (delay element of the flip-flop's output buffer)
.subckt sp_invd A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=5u ng=1
XP Y A VDD VDD sg13_hv_pmos w=1.2u l=5u ng=1
.ends sp_invd

* transmission gate: conducts when EN = 1 (ENB = 0)
.subckt sp_tg A B EN ENB VDD VSS
XN A EN  B VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP A ENB B VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
.ends sp_tg

* 2-input NAND
.subckt sp_nand2 A B Y VDD VSS
XNA Y A n1  VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNB n1 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPA Y A VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XPB Y B VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
.ends sp_nand2

* static master-slave D flip-flop, positive edge, local clock buffer
*   cb = !CLK, cd = CLK (2x inverters: sharp edges keep the one-inverter
*   overlap of cb/cd short)
*   master transparent while CLK = 0, slave while CLK = 1
*   m = D, mb = !D, s = !D, qi = D, Q = D
*   forward inverters 2x, feedback inverters weak: at either clock edge the
*   writing side (D through XT1, mb through XT3) overpowers the old loop
*   (no write-back of the slave into the master during the cb/cd overlap)
*   output buffer XI5 (long channel) + XI6 delays Q after the rising edge, so
*   the next bit's master has closed before its D moves (hold margin against
*   the cb/cd overlap and clock skew, docs/mux-review.md)
.subckt sp_dff D Q CLK VDD VSS
XC1 CLK cb VDD VSS sp_inv2
XC2 cb  cd VDD VSS sp_inv2
XT1 D   m  cb cd VDD VSS sp_tg
XI1 m   mb VDD VSS sp_inv2
XI2 mb  mf VDD VSS sp_invw
XT2 mf  m  cd cb VDD VSS sp_tg
XT3 mb  s  cd cb VDD VSS sp_tg
XI3 s   qi VDD VSS sp_inv2
XI4 qi  sf VDD VSS sp_invw
XT4 sf  s  cb cd VDD VSS sp_tg
XI5 qi  qb VDD VSS sp_invd
XI6 qb  Q  VDD VSS sp_inv
.ends sp_dff

* update latch with asynchronous clear
*   transparent while UPD = 1; RSTB = 0 forces Q = 0 (no mux selected)
*   x = D, xn = !(x & RSTB), Q = !xn
.subckt sp_lat D Q UPD RSTB VDD VSS
XU1 UPD ub VDD VSS sp_inv
XU2 ub  ud VDD VSS sp_inv
XT1 D   x  ud ub VDD VSS sp_tg
XNA x RSTB xn VDD VSS sp_nand2
XI1 xn  xf VDD VSS sp_invw
XT2 xf  x  ub ud VDD VSS sp_tg
XI2 xn  Q  VDD VSS sp_inv
.ends sp_lat

* one register bit: shift flip-flop + update latch
*   D scan input, Q scan output (to the next bit), SEL mux select
.subckt sp_sbit D Q SEL CLK UPD RSTB VDD VSS
XF D Q CLK VDD VSS sp_dff
XL Q SEL UPD RSTB VDD VSS sp_lat
.ends sp_sbit

* scan-out pad buffer (two inverters, 4x)
.subckt sp_sobuf A Y VDD VSS
XN1 yb A  VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XP1 yb A  VDD VDD sg13_hv_pmos w=4.8u l=0.4u ng=1
XN2 Y  yb VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XP2 Y  yb VDD VDD sg13_hv_pmos w=4.8u l=0.4u ng=1
.ends sp_sobuf
