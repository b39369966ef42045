* Dual-edge phase detector
.subckt pd VDD VSS REFD DIV CTRL EN UP UPB DN DNB

* control inverters
X1 CTRL VSS VSS VDD VDD CTRLB sky130_fd_sc_hd__inv_1

* invert REF under CTRL
X3 REFD VSS VSS VDD VDD REFB sky130_fd_sc_hd__inv_1
XN1 REFD CTRLB CKR VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ kit inv_1 size
XP1 REFD CTRL CKR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inv_1 size
XN2 REFB CTRL CKR VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ kit inv_1 size
XP2 REFB CTRLB CKR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inv_1 size

* invert DIV under CTRL
X4 DIV VSS VSS VDD VDD DIVB sky130_fd_sc_hd__inv_1
XN3 DIV CTRLB CKD VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ matched to XN1
XP3 DIV CTRL CKD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XP1
XN4 DIVB CTRL CKD VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ matched to XN2
XP4 DIVB CTRLB CKD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XP2

* REF flop
* Precharge flop with D tied high. ARMR charges only while the clock is low,
* so a reset that ends with the clock still high cannot fire the flop again.
XP5 AR1 CKR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm path, not timing critical
XP6 ARMR RST AR1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm path, not timing critical
XN5 ARMR RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ disarm
XP7 QBR ARMR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores QBR on reset
XN6 QBR CKR FR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fire path, stack of two
XN7 FR ARMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fire path, stack of two

* DIV flop
XP8 AD1 CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XP5
XP9 ARMD RST AD1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XP6
XN8 ARMD RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ matched to XN5
XP10 QBD ARMD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XP7
XN9 QBD CKD FD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XN6
XN10 FD ARMD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XN7

* reset with delay
* RST is high while both flops are set or EN is low.
X5 QBR QBD VSS VSS VDD VDD BOTH sky130_fd_sc_hd__nor2_1
X6 BOTH VSS VSS VDD VDD BOTHB sky130_fd_sc_hd__inv_1
X7 BOTHB VSS VSS VDD VDD BOTHD sky130_fd_sc_hd__inv_1
X8 BOTHD VSS VSS VDD VDD BOTHDB sky130_fd_sc_hd__inv_1
X9 BOTHDB EN VSS VSS VDD VDD RST sky130_fd_sc_hd__nand2_1

* switch drivers
X10 QBR VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_1
X11 UP VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_1
X12 QBD VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_1
X13 DN VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_1
.ends pd
