* Charge pump and replica
.subckt cp VDD VSS VBP VBPC VBN VBNC UP UPB DN DNB RST VR VC VCR

* source
XP1 PS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ twin of the bias PMOS unit
XP2 PX VBPC PS PS sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ twin of the bias cascode, own well

* sink
XN1 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 100 uA nominal
XN2 NX VBNC NS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of the bias cascode

* source steering
* Transmission gates are used because a lone PMOS switch stops conducting
* near 0.6 V at ss_cold.
XN3 PX UP VC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, limits sharing on PX
XP3 PX UPB VC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice NMOS for mobility
XN4 PX UPB DUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the VC side
XP4 PX UP DUMP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the VC side

* sink steering
XN5 NX DN VC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, limits sharing on NX
XP5 NX DNB VC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice NMOS for mobility
XN6 NX DNB DUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the VC side
XP6 NX DN DUMP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the VC side

* dump buffer
* NMOS-input OTA in unity gain. The mirror side takes VC so that DUMP,
* on the output side, follows VC without inversion.
XN7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, sources the pump imbalance
XN8 MIR VC TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low VGS at ss_cold, long for gain
XN9 DUMP DUMP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XN8
XP7 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L=0.5 for gain, wide for VSG
XP8 DUMP MIR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XP7
XC3 DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, holds DUMP through a 3 ns pulse

* pump and replica capacitors
XC1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF, 0.05 mV/ps at 100 uA
XC2 VCR VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ equal to XC1

* reset switches
X1 RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
XN10 VC RST VR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ns reset time constant
XP9 VC RSTB VR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice NMOS for mobility
XN11 VCR RST VR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ identical to the VC switch
XP10 VCR RSTB VR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ identical to the VC switch

* estimated wire loads
C1 PX VSS 5f
C2 NX VSS 5f
C3 VC VSS 10f
C4 VCR VSS 10f
C5 DUMP VSS 5f
C6 MIR VSS 3f
.ends cp
