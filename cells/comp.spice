* StrongARM comparator
.subckt comp VDD VSS CLK INP INN Q QB

* Q high means INP (VC) above INN (VCR) at the CLK rising edge. With SWAP
* high in the second period, that is a DIV period shorter than REF's, a fast DCO.

* input pair and tail
XN1 TL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
XN2 DP INP TL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for offset
XN3 DM INN TL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XN2

* regenerative pair
XN4 OUTA OUTB DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast regeneration
XN5 OUTB OUTA DM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XN4
XP1 OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast regeneration
XP2 OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XP1

* precharge
XP3 OUTA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, slow precharge is fine
XP4 OUTB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XP3
XP5 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears memory on DP
XP6 DM CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XP5

* output latch
X1 OUTA QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
X2 OUTB Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1

* estimated wire loads
C1 OUTA VSS 3f
C2 OUTB VSS 3f
C3 DP VSS 2f
C4 DM VSS 2f
.ends comp
