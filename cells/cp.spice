* Charge pump on exchanged capacitors
.subckt cp VDD VSS VBP VBPC VBN VBNC UP UPB DN DNB SELA SELB RST VR VA VB

* mirror references
* Each reference sits beside its copy, so that the pair is drawn
* common-centroid. The PMOS diode carries the bias block's NMOS unit copy, and
* a PMOS copy feeds the local NMOS diode of the sink. The NMOS diode runs
* under a twin of XN2, at XN1's drain voltage. XR1 lifts XP0C's drain from VBP
* towards the copies' drains (PX and NREF), because the PMOS cascodes' output
* resistance alone leaves each copy a few percent short of its reference.
XP0 PB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PMOS unit, short L because long-L pfet needs over 1.1 V at ss_cold
XP0C PBX VBPC PB PB sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ cascode in its own well, L=0.5 for output resistance
XR1 PBX VBP VSS sky130_fd_pr__res_high_po w=0.35 l=3 $ about 0.35 V at 100 uA
XP9 PR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PMOS unit copy for the sink reference
XP9C NREF VBPC PR PR sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ twin of XP0C
XN0C NREF VBNC NB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of XN2
XN0 NB NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink reference unit

* source
XP1 PS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ twin of XP0
XP2 PX VBPC PS PS sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ twin of XP0C, own well

* sink
XN1 NS NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XN0, 100 uA nominal
XN2 NX VBNC NS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of the bias cascode

* source steering
* Transmission gates, because a lone PMOS switch stops conducting near 0.6 V
* at ss_cold. Both currents meet on S, which the select gates pass to VA or VB.
* They are sized so that XP2 and XN2 stay saturated at ss_cold with VA and VB
* at VR. Gates a third this size put both cascodes in triode there.
XN3 PX UP S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3 PX UPB S VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice NMOS for mobility
XN4 PX UPB DUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the S side
XP4 PX UP DUMP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the S side

* sink steering
XN5 NX DN S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP5 NX DNB S VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice NMOS for mobility
XN6 NX DNB DUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the S side
XP6 NX DN DUMP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the S side

* capacitor select
* Low-Vt devices, because standard ones pass almost nothing at mid-rail at
* ss_cold (over 100 kOhm for W=4). SELA and SELB are never high together.
* While both are low, S parks on the dump node, so that it starts each period
* at the same voltage.
X1 SELA VSS VSS VDD VDD SELAB sky130_fd_sc_hd__inv_1
X2 SELB VSS VSS VDD VDD SELBB sky130_fd_sc_hd__inv_1
XN12 S SELA VA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static during pulses, low drop at 90 uA
XP12 S SELAB VA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest low-Vt PMOS
XN13 S SELB VB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XN12
XP13 S SELBB VB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XP12
XP14 S SELA PK VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ park, 3 ns on the shared node at ss_cold
XP15 PK SELB DUMP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ park, on only with both selects low

* equalise and reset
* Under RST, VA and VB are shorted together and returned to the buffered dump
* node, never to VR, whose divider cannot take the dumped charge.
X3 RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
XN10 VA RST DUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XP10 about 11 ns on 2 pF at mid-rail, ss_cold
XP10 VA RSTB DUMP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest low-Vt PMOS
XN11 VB RST DUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XN10
XP11 VB RSTB DUMP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XP10
XN16 VA RST VB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equaliser, symmetric between VA and VB
XP16 VA RSTB VB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equaliser

* dump buffer
* NMOS-input OTA in unity gain, holding DUMP at VR. The mirror side takes VR
* so that DUMP, on the output side, follows it without inversion.
XN7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, slews the reset charge
XN8 MIR VR TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low VGS at ss_cold, long for gain
XN9 DUMP DUMP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XN8
XP7 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L=0.5 for gain, wide for VSG
XP8 DUMP MIR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XP7
XC0 DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, holds DUMP through a pulse

* pump capacitors
* Four 0.5 pF units each, drawn interleaved
XCA1 VA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 2.0 pF in all
XCA2 VA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCA3 VA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCA4 VA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB1 VB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ equal to VA
XCB2 VB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB3 VB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB4 VB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends cp
