* Bias and mid-rail reference
.subckt bias VDD VSS EN IBIAS VBN VBNC VBP VBPC VR

* enable inverter
X1 EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* reference branch
* The unit diode XM2 sits under a twin of the copies' cascode, so that it runs
* at their drain voltage of about 0.35 V and they copy its current exactly. A
* unit needs about 0.5 V to saturate, and a diode at its full gate voltage left
* every cascoded copy about 10% short. The uncascoded units on VBN (DCO tail,
* dump buffer tail) run at a higher drain voltage and carry more than 100 uA.
* The PMOS unit diode sits in cp, beside the pump's source.
XR0 IBIAS VBNC VSS sky130_fd_pr__res_high_po w=1.41 l=0.5 $ short tap, keeps IBIAS and VBNC apart
XR1 VBNC VBN VSS sky130_fd_pr__res_high_po w=1.41 l=6 $ VBNC - VBN sets the unit drain voltage
XM5 VBN VBNC NB0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of XM4 and of the pump's XN2
XM2 NB0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, shared with the DCO tail and the dump buffer

* PMOS branch
XM3 NB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, twin of the pump sink
XM4 VBPC VBNC NB1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, L for output resistance
XR2 VBP VBPC VSS sky130_fd_pr__res_high_po w=1.41 l=5 $ VBP - VBPC sets the PMOS unit drain voltage

* disable clamps
XM1 IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the bench current when off
XM8 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamp only
XM9 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamp only

* mid-rail reference
XM10 VRT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small against 50 k
* VR sits at 0.6 VDD, because the pump excursion runs below VR and the
* NMOS-input dump buffer needs about 0.7 V of common mode at ss_cold.
XR3 VRT VR VSS sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 k, 18 uA divider
XR4 VR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59.2 $ 60 k, sets 0.6 VDD
XC1 VR VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.96 pF, 24 k source gives 47 ns

* estimated wire loads
C1 VBN VSS 20f
C2 VBP VSS 10f
C3 VBNC VSS 5f
C5 NB0 VSS 2f
C4 VBPC VSS 5f
.ends bias
