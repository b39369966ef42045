* Bias currents of the pump and the DCO tail

* supply, and bias enabled from the start
* VR's divider settles in about 250 ns from an enable, and VA and VB follow it,
* so the bias starts settled and only the DCO is enabled during the run.
VDD vdd 0 {vdd}
IIB vdd ibias 100u
RIB vdd ibias 1Meg
XEN 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
XBIAS vdd 0 en ibias vbn vbnc vbp vbpc vr bias

* pump controls through kit buffers
* Reset ends at 20 ns. UP and SELA are on from 30 to 230 ns, DN and SELB
* from 250 to 450 ns. The idle side's current meanwhile runs into DUMP, which
* the buffer cannot hold, and VA's current takes about 100 ns to settle
* while DUMP slews.
VUP ups 0 PWL(0 0 30n 0 30.1n {vdd} 230n {vdd} 230.1n 0)
VDN dns 0 PWL(0 0 250n 0 250.1n {vdd} 450n {vdd} 450.1n 0)
VRS rsts 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
XUP ups 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
XUPB ups 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
XDN dns 0 0 vdd vdd dn sky130_fd_sc_hd__buf_1
XDNB dns 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1
XSA ups 0 0 vdd vdd sela sky130_fd_sc_hd__buf_1
XSB dns 0 0 vdd vdd selb sky130_fd_sc_hd__buf_1
XRS rsts 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* pump with VA and VB held at VR
XCP vdd 0 vbp vbpc vbn vbnc up upb dn dnb sela selb rst vr va vb cp
EHOLD vrh 0 vr 0 1
VMA va vrh 0
VMB vrh vb 0

* DCO at code 64 of band 01, enabled only in the second run
.param dco_on=0
VDCO vddo 0 {vdd}
VDE dcoens 0 PULSE({vdd} {vdd*(1 - dco_on)} 1n 100p 100p 1 2)
XDE dcoens 0 0 vdd vdd dcoen sky130_fd_sc_hd__inv_1
VHI hi 0 {vdd}
XC6 0 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_1
XLO hi 0 0 vdd vdd lo sky130_fd_sc_hd__inv_1
XDCO vddo 0 dcoen vbn tankp tankn c6 lo lo lo lo lo lo lo lo c6 ck dco
XCOIL tankp tankn coil
XLOAD ck 0 0 vdd vdd ckload sky130_fd_sc_hd__inv_2

.option klu
.save i(vma) i(vmb) i(vdco) v(ibias) @m.xdco.xmt.msky130_fd_pr__nfet_01v8[id]

.control
* Read the pump's currents over the last 50 ns of each window
echo bias: pump with VA and VB held at VR
tran 100p 450n
meas tran source_a avg i(vma) from=180n to=230n
meas tran sink_a avg i(vmb) from=400n to=450n
let pump_source_ua = source_a*1e6
let pump_sink_ua = sink_a*1e6
let pump_match_percent = 100*(sink_a - source_a)/source_a
* IBIAS's pin voltage, which the current source must leave room for
meas tran ibias_v avg v(ibias) from=180n to=230n
print pump_source_ua pump_sink_ua pump_match_percent ibias_v

* Run the DCO from its enable, and read the tail once the amplitude has settled
echo bias: DCO from its enable
alterparam dco_on = 1
reset
tran 10p 400n 0 10p
meas tran tail_a avg @m.xdco.xmt.msky130_fd_pr__nfet_01v8[id] from=300n to=400n
meas tran supply_a avg i(vdco) from=300n to=400n
let dco_tail_ma = tail_a*1e3
let dco_supply_ma = -supply_a*1e3
print dco_tail_ma dco_supply_ma
.endc
.end
