* Reference buffer

.subckt refbuf VDD VSS REF REFD

* Buffer the reference input
* small input stage to keep the load on the reference source low
X1 n1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
X2 n1 REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Drive REFD
* Two stages in all, the least delay, because the divider path is the
* faster one. Add stages in pairs to delay REFD.
* same size as the retime output, so both detector inputs see matched edges
X7 REFD n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 REFD n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Add estimated wire loads
C1 n1 VSS 1f
CREFD REFD VSS 2f

.ends
