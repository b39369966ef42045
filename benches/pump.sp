* Pump current and integration slope

* supply, bias and enable
VDD vdd 0 {vdd}
IIB vdd ibias 100u
RIB vdd ibias 1Meg
VEN ens 0 {vdd}
XEN ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
XBIAS vdd 0 en ibias vbn vbnc vbp vbpc vr bias

* controls through kit buffers
* Reset ends at 20 ns. UP is on from 30 to 40 ns into VA, then DN from 60 to
* 70 ns out of VB, each capacitor selected only for its own pulse.
VUP ups 0 PWL(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
VDN dns 0 PWL(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
VSA selas 0 PWL(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
VSB selbs 0 PWL(0 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0)
VRS rsts 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
XUP ups 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
XUPB ups 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
XDN dns 0 0 vdd vdd dn sky130_fd_sc_hd__buf_1
XDNB dns 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1
XSA selas 0 0 vdd vdd sela sky130_fd_sc_hd__buf_1
XSB selbs 0 0 vdd vdd selb sky130_fd_sc_hd__buf_1
XRS rsts 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* pump into its own capacitors
XCP vdd 0 vbp vbpc vbn vbnc up upb dn dnb sela selb rst vr va vb cp

* A second run holds VA at VR through a small resistor and reads the
* source's current in VHOLD; in the first the resistor is open.
.param held=0
EHOLD vah 0 vr 0 1
RHOLD va vam {1 + (1 - held)*1e15}
VHOLD vam vah 0

* comparator inputs as load
VCK ck 0 0
XCOMP vdd 0 ck va vb q qb comp

.option reltol=1e-5
.save v(va) v(vb) i(vhold)
.control
tran 50p 80n
meas tran va_before find v(va) at=29n
meas tran va_after find v(va) at=44n
meas tran vb_before find v(vb) at=59n
meas tran vb_after find v(vb) at=74n
let source_slope_v_per_us = (va_after - va_before)/10e-3
let sink_slope_v_per_us = (vb_before - vb_after)/10e-3
print source_slope_v_per_us sink_slope_v_per_us va_before

* run again with VA held, and read the current at the middle of the UP pulse
alterparam held = 1
reset
tran 50p 40n
meas tran source_a find i(vhold) at=35n
let source_ua = source_a*1e6
print source_ua

.endc
.end
