* Time-to-voltage threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bias.spice
.include cells/pd.spice
.include cells/cp.spice
.include cells/comp.spice

.param period=295n
.param t0=150n
.param delta=-2.5n
.param dt_ps=0
.param tdiv={period + dt_ps*1p}
.param edge=100p
.param ref_duty=0.5

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* bias current
IB vdd ib 100u

* reference, inverted by the driver
VREF refn 0 PULSE(0 {vdd} {t0 + ref_duty*period - edge/2} {edge} {edge} {(1 - ref_duty)*period - edge} {period})
X1 refn 0 0 vdd vdd refd sky130_fd_sc_hd__inv_1

* divided clock, starting high and early by 2.5 ns, the sign that the search uses
VDIV divn 0 PULSE(0 {vdd} {t0 + delta + tdiv/2 - edge/2} {edge} {edge} {tdiv/2 - edge} {tdiv})
X2 divn 0 0 vdd vdd div sky130_fd_sc_hd__inv_1

* trial sequence
VCTRL ctrls 0 PWL(0 0 {t0+period/4} 0 {t0+period/4+edge} {vdd} {t0+3*period/4} {vdd} {t0+3*period/4+edge} 0
+ {t0+5*period/4} 0 {t0+5*period/4+edge} {vdd} {t0+7*period/4} {vdd} {t0+7*period/4+edge} 0)
VSWAP swaps 0 PWL(0 0 {t0+5*period/4} 0 {t0+5*period/4+edge} {vdd})
VEN ens 0 PWL(0 0 {t0+period/4+2n} 0 {t0+period/4+2n+edge} {vdd} {t0+9*period/4} {vdd} {t0+9*period/4+edge} 0)
VRST rsts 0 PWL(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+5*period/2} 0 {t0+5*period/2+edge} {vdd})
VCLK clks 0 PWL(0 0 {t0+9*period/4+1n} 0 {t0+9*period/4+1n+edge} {vdd})
VBEN bens 0 {vdd}
X3 ctrls 0 0 vdd vdd ctrl sky130_fd_sc_hd__buf_1
X4 swaps 0 0 vdd vdd swap sky130_fd_sc_hd__buf_1
X5 ens 0 0 vdd vdd pden sky130_fd_sc_hd__buf_1
X6 rsts 0 0 vdd vdd cprst sky130_fd_sc_hd__buf_1
X7 clks 0 0 vdd vdd compclk sky130_fd_sc_hd__buf_1
X8 bens 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* time-to-voltage path
XBIAS vdd 0 en ib vbn vbnc vbp vbpc vr bias
XPD vdd 0 refd div ctrl swap pden up upb dn dnb pd
XCP vdd 0 vbp vbpc vbn vbnc up upb dn dnb cprst vr vc vcr cp
XCOMP vdd 0 compclk vc vcr q qb comp

* loads: DCO tail on VBN, logic input on Q
XTAIL vddl vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
X9 q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1

* The pump's charge settles only at reltol=1e-4: the default 1e-3 read the
* tt threshold 50 ps low. Time steps are then left to the error control,
* within one bisection step of a 10 ps run.
.option bypass=1 reltol=1e-4
.save v(q) v(vc) v(vcr)

.control
let lo = -400
let hi = 400
let tread = 150n + 2.25*295n + 25n
let step = 0
while step < 8
  let mid = (lo + hi)/2
  alterparam dt_ps = $&mid
  reset
  tran 200p $&tread 0 200p
  let vq = v(q)[length(v(q)) - 1]
  * Q high reads a fast DIV, so the flip lies above mid
  if vq > 0.8
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let step = step + 1
end
let t_threshold_ps = (lo + hi)/2
print t_threshold_ps
.endc
.end
