* LC DCO core and array
.subckt dco VDD VSS EN VBN TANKP TANKN C6 C5 C4 C3 C2 C1 C0 HALF B1 B0 CK

* Cross-coupled pairs
* Low-Vt pairs, because standard Vtp + Vtn exceeds 1.62 V at ss_cold.
XMP1 TANKP TANKN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ gm 4.6 mS at ss_cold, minimum L
XMP2 TANKN TANKP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ gm 4.6 mS at ss_cold, minimum L
XMN1 TANKP TANKN SRC VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ gm 7.4 mS at ss_cold, loop gain 3.3 with the PMOS
XMN2 TANKN TANKP SRC VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ gm 7.4 mS at ss_cold, loop gain 3.3 with the PMOS

* Tail
XMT SRC TG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten bias units, 1.0 mA

* Switch the tail gate
* The enable acts on the tail gate, not in series with the tail, to keep the
* whole headroom for the tail at 1.62 V. The pass device has its own n-well
* on VBN, because with the well on VDD its body effect leaves so little drive
* at ss_cold that the tail gate takes about 100 ns to settle.
XIEN EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
XMGP TG ENB VBN VBN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail gate settles in about 20 ns
XMGN TG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp only
* estimated wire loads
CWS SRC VSS 10f
CWG TG VSS 5f

* Fixed tank capacitance
* sized for code 64 of band 01 at 433.92 MHz at tt with the low-Vt pairs
* two halves with opposite plates keep the bottom-plate load symmetric
XCF1 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=34.81 l=34.81
XCF2 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 w=34.81 l=34.81
* estimated bottom-plate parasitic, 2% of the MIM
CBF1 TANKN VSS 49f
CBF2 TANKP VSS 49f

* Estimated wire loads on the tank
CWP TANKP VSS 20f
CWN TANKN VSS 20f

* Binary array
* Switch width scales with the bit weight, so the off-state plate load stays a fixed fraction of the MIM and the step stays uniform.
* The plate resistors hold the floating plates at VSS.
* Every plate carries an estimated bottom-plate parasitic of 2% of its MIM.
* C0, LSB, 10.2 fF differential
XC0P TANKP P0P sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
XC0N TANKN P0N sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
XS0 P0P C0 P0N VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR0P P0P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR0N P0N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CB0P P0P VSS 0.42f
CB0N P0N VSS 0.42f
* C1
XC1P TANKP P1P sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XC1N TANKN P1N sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XS1 P1P C1 P1N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1P P1P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR1N P1N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CB1P P1P VSS 0.85f
CB1N P1N VSS 0.85f
* C2
XC2P TANKP P2P sky130_fd_pr__cap_mim_m3_1 w=6.36 l=6.36
XC2N TANKN P2N sky130_fd_pr__cap_mim_m3_1 w=6.36 l=6.36
XS2 P2P C2 P2N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2P P2P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR2N P2N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CB2P P2P VSS 1.7f
CB2N P2N VSS 1.7f
* C3
XC3P TANKP P3P sky130_fd_pr__cap_mim_m3_1 w=9.06 l=9.06
XC3N TANKN P3N sky130_fd_pr__cap_mim_m3_1 w=9.06 l=9.06
XS3 P3P C3 P3N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3P P3P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR3N P3N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CB3P P3P VSS 3.4f
CB3N P3N VSS 3.4f
* C4
XC4P TANKP P4P sky130_fd_pr__cap_mim_m3_1 w=12.87 l=12.87
XC4N TANKN P4N sky130_fd_pr__cap_mim_m3_1 w=12.87 l=12.87
XS4 P4P C4 P4N VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR4P P4P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR4N P4N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CB4P P4P VSS 6.8f
CB4N P4N VSS 6.8f
* C5
XC5P TANKP P5P sky130_fd_pr__cap_mim_m3_1 w=18.27 l=18.27
XC5N TANKN P5N sky130_fd_pr__cap_mim_m3_1 w=18.27 l=18.27
XS5 P5P C5 P5N VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XR5P P5P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR5N P5N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CB5P P5P VSS 13.6f
CB5N P5N VSS 13.6f
* C6, MSB
XC6P TANKP P6P sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
XC6N TANKN P6N sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
XS6 P6P C6 P6N VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XR6P P6P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR6N P6N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CB6P P6P VSS 27f
CB6N P6N VSS 27f
* HALF, 5.1 fF differential
XCHP TANKP PHP sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XCHN TANKN PHN sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
* minimum width, slightly above the half-LSB scaling
XSH PHP HALF PHN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRHP PHP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRHN PHN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CBHP PHP VSS 0.21f
CBHN PHN VSS 0.21f

* Band capacitors
* B0 about 24 MHz, B1 about 48 MHz
XB0P TANKP Q0P sky130_fd_pr__cap_mim_m3_1 w=27.05 l=27.05
XB0N TANKN Q0N sky130_fd_pr__cap_mim_m3_1 w=27.05 l=27.05
XSB0 Q0P B0 Q0N VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XRB0P Q0P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRB0N Q0N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CBB0P Q0P VSS 30f
CBB0N Q0N VSS 30f
XB1P TANKP Q1P sky130_fd_pr__cap_mim_m3_1 w=38.32 l=38.32
XB1N TANKN Q1N sky130_fd_pr__cap_mim_m3_1 w=38.32 l=38.32
XSB1 Q1P B1 Q1N VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8
XRB1P Q1P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRB1N Q1N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CBB1P Q1P VSS 59f
CBB1N Q1N VSS 59f

* Self-biased input stage
XCC TANKP BIN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XRF BIN BMID VSS sky130_fd_pr__res_high_po w=0.35 l=40
* sized for about 0.3 mA at its trip point
XBN1 BMID BIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XBP1 BMID BIN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Squaring stages
XBN2 BOUT BMID VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP2 BOUT BMID VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN3 CK BOUT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3 CK BOUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated wire loads in the buffer
CWB1 BMID VSS 2f
CWB2 BOUT VSS 2f
CWCK CK VSS 5f

.ends dco
