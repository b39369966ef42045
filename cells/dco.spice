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
* Bit k is 2^k unit MIM pairs on a switch and plate bias devices 2^k units
* wide, so the weights stay binary at every corner of the MIM's edge term.
XA6 TANKP TANKN C6 VDD VSS dco_bit6
XA5 TANKP TANKN C5 VDD VSS dco_bit5
XA4 TANKP TANKN C4 VDD VSS dco_bit4
XA3 TANKP TANKN C3 VDD VSS dco_bit3
XA2 TANKP TANKN C2 VDD VSS dco_bit2
XA1 TANKP TANKN C1 VDD VSS dco_bit1
XA0 TANKP TANKN C0 VDD VSS dco_bit0
XAH TANKP TANKN HALF VDD VSS dco_half

* Band capacitors
* B0 about 24 MHz, B1 about 48 MHz, on the array's switch and plate bias
XB0P TANKP Q0P sky130_fd_pr__cap_mim_m3_1 w=27.05 l=27.05
XB0N TANKN Q0N sky130_fd_pr__cap_mim_m3_1 w=27.05 l=27.05
XSB0 Q0P Q0N B0 VDD VSS dco_switch units=72
CBB0P Q0P VSS 30f
CBB0N Q0N VSS 30f
XB1P TANKP Q1P sky130_fd_pr__cap_mim_m3_1 w=38.32 l=38.32
XB1N TANKN Q1N sky130_fd_pr__cap_mim_m3_1 w=38.32 l=38.32
XSB1 Q1P Q1N B1 VDD VSS dco_switch units=144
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


* Switch and plate bias of an array bit, in units of bit 0
* The plates are biased through NMOS devices with their gates on VDD, and a
* resistor, to the bit's complement. An off bit's plates sit near VDD - Vt
* behind devices in weak inversion, an impedance far above the unit MIM's
* 17 k at 434 MHz with about 0.3 fF of their own, and the resistor's body
* sits behind them. An on bit's plates are pulled to VSS through the resistor,
* which keeps the on bits from loading the tank's common mode. A poly resistor
* on the plates themselves, high enough to stand off a unit MIM, would bring
* more body capacitance than the whole off cell.
* The devices are single-finger, because the kit's bins are chosen by the
* whole width and evaluated at the finger's.
.subckt dco_switch PP PN C VDD VSS units=1
XS PP C PN VSS sky130_fd_pr__nfet_01v8 w={0.5*units} l=0.15 ad={0.145*units} as={0.145*units} pd={1.58*units} ps={1.58*units}
XIP CB C VDD VDD sky130_fd_pr__pfet_01v8 w={0.42+0.1*units} l=0.15 ad={0.12+0.029*units} as={0.12+0.029*units} pd={1.42+0.2*units} ps={1.42+0.2*units} $ charges both plates, 24 fF a unit, to 0.9 V in about 3 ns at ss_cold
XIN CB C VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.05*units} l=0.15 ad={0.12+0.0145*units} as={0.12+0.0145*units} pd={1.42+0.1*units} ps={1.42+0.1*units} $ half the PMOS, the switch itself joins the plates
XR CB CBR VSS sky130_fd_pr__res_high_po w={0.35*units} l=95 $ about 100 k a unit
XBP PP VDD CBR VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units}
XBN PN VDD CBR VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units}
.ends dco_switch

* Array bit 0
.subckt dco_bit0 TP TN C VDD VSS
XCP TP PP VSS dco_mim1
XCN TN PN VSS dco_mim1
XSW PP PN C VDD VSS dco_switch units=1
.ends dco_bit0

* Array bit 1
.subckt dco_bit1 TP TN C VDD VSS
XCP TP PP VSS dco_mim2
XCN TN PN VSS dco_mim2
XSW PP PN C VDD VSS dco_switch units=2
.ends dco_bit1

* Array bit 2
.subckt dco_bit2 TP TN C VDD VSS
XCP TP PP VSS dco_mim4
XCN TN PN VSS dco_mim4
XSW PP PN C VDD VSS dco_switch units=4
.ends dco_bit2

* Array bit 3
.subckt dco_bit3 TP TN C VDD VSS
XCP TP PP VSS dco_mim8
XCN TN PN VSS dco_mim8
XSW PP PN C VDD VSS dco_switch units=8
.ends dco_bit3

* Array bit 4
.subckt dco_bit4 TP TN C VDD VSS
XCP TP PP VSS dco_mim16
XCN TN PN VSS dco_mim16
XSW PP PN C VDD VSS dco_switch units=16
.ends dco_bit4

* Array bit 5
.subckt dco_bit5 TP TN C VDD VSS
XCP TP PP VSS dco_mim32
XCN TN PN VSS dco_mim32
XSW PP PN C VDD VSS dco_switch units=32
.ends dco_bit5

* Array bit 6
.subckt dco_bit6 TP TN C VDD VSS
XCP TP PP VSS dco_mim64
XCN TN PN VSS dco_mim64
XSW PP PN C VDD VSS dco_switch units=64
.ends dco_bit6

* Half-LSB cell
* Its switch and bias devices are bit 0's, so its MIM is sized for half of
* bit 0's switched capacitance with the same off capacitance.
.subckt dco_half TP TN C VDD VSS
XCP TP PP VSS dco_mim_half
XCN TN PN VSS dco_mim_half
XSW PP PN C VDD VSS dco_switch units=1
.ends dco_half

* Unit MIM with its estimated bottom-plate parasitic, 2% of the MIM
.subckt dco_mim1 T P VSS
XC T P sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
CB P VSS 0.42f
.ends dco_mim1

.subckt dco_mim2 T P VSS
XA T P VSS dco_mim1
XB T P VSS dco_mim1
.ends dco_mim2

.subckt dco_mim4 T P VSS
XA T P VSS dco_mim2
XB T P VSS dco_mim2
.ends dco_mim4

.subckt dco_mim8 T P VSS
XA T P VSS dco_mim4
XB T P VSS dco_mim4
.ends dco_mim8

.subckt dco_mim16 T P VSS
XA T P VSS dco_mim8
XB T P VSS dco_mim8
.ends dco_mim16

.subckt dco_mim32 T P VSS
XA T P VSS dco_mim16
XB T P VSS dco_mim16
.ends dco_mim32

.subckt dco_mim64 T P VSS
XA T P VSS dco_mim32
XB T P VSS dco_mim32
.ends dco_mim64

* MIM of the half-LSB cell
.subckt dco_mim_half T P VSS
XC T P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
CB P VSS 0.22f
.ends dco_mim_half
