* DCO alone at a fixed code, for its frequency

VSUP vdd 0 {vdd + supply_offset}

* Enable through a kit inverter
VEN enn 0 pulse({vdd} 0 1n 100p 100p 1 2)
XEN enn 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* Bias current with its source impedance
IIB vdd ibias 100u
RIB vdd ibias 1Meg
XBIAS vdd 0 en ibias vbn vbnc vbp vbpc vr bias

* Code, half and band bits through kit inverters
VC6 c6n 0 {vdd * (1 - bit6)}
VC5 c5n 0 {vdd * (1 - bit5)}
VC4 c4n 0 {vdd * (1 - bit4)}
VC3 c3n 0 {vdd * (1 - bit3)}
VC2 c2n 0 {vdd * (1 - bit2)}
VC1 c1n 0 {vdd * (1 - bit1)}
VC0 c0n 0 {vdd * (1 - bit0)}
VH hn 0 {vdd * (1 - half)}
VB1 b1n 0 {vdd * (1 - band_b1)}
VB0 b0n 0 {vdd * (1 - band_b0)}
XC6 c6n 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_1
XC5 c5n 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_1
XC4 c4n 0 0 vdd vdd c4 sky130_fd_sc_hd__inv_1
XC3 c3n 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_1
XC2 c2n 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1
XC1 c1n 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
XC0 c0n 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
XH hn 0 0 vdd vdd h sky130_fd_sc_hd__inv_1
XB1 b1n 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
XB0 b0n 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1

* DCO, coil and the prescaler's input as load
XDCO vdd 0 en vbn tankp tankn c6 c5 c4 c3 c2 c1 c0 h b1 b0 ck dco
XCOIL tankp tankn coil warp={warp}
XLOAD ck 0 0 vdd vdd ckn sky130_fd_sc_hd__inv_2

.save v(tankp) v(tankn)

* Device bypass is left off, because it moves the frequency by 1.5 kHz. The
* step and the coil's pre-warp for it come from the bench (meridian_cal/bench.py).
.option klu
.tran {tstep} {tstop}

.control
run
let vd = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata dco.dat vd
.endc
.end
