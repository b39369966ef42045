* Time-to-voltage threshold after a saturating trial
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bias.spice
.include cells/pd.spice
.include cells/cp.spice
.include cells/comp.spice

.param period=295n
.param t0={30n + 7*period/4}
.param ts={t0 - 3*period}
.param delta=-2.5n
.param dt_ps=0
.param tdiv={period + dt_ps*1p}
.param edge=100p
.param ref_duty=0.5
* the saturating trial drives VB high, the worse sign in make review-saturation
.param sat_sign=1
.param dsat={6n*sat_sign}
.param va_start={0.6*vdd + 0.3*sat_sign}
.param search_step_ps=0
.param probe_ps=0
.param steps=7
.csparam search_step={search_step_ps}
.csparam probe={probe_ps}
.csparam bisect_steps={steps}

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* bias current
IB vdd ib 100u

* reference, inverted by the driver, running through both trials
VREF refn 0 PULSE(0 {vdd} {t0 - 2*period + ref_duty*period - edge/2} {edge} {edge} {(1 - ref_duty)*period - edge} {period})
X1 refn 0 0 vdd vdd refd sky130_fd_sc_hd__inv_1

* divided clock
* The measured trial's DIV starts high and 2.5 ns early, the sign that the
* search uses. In the saturating trial's last period its two edges come
* 1.5 and 2 times dsat late.
VDIV divn divs PULSE(0 {vdd} {t0 + delta + tdiv/2 - edge/2} {edge} {edge} {tdiv/2 - edge} {tdiv})
VDIVS divs 0 PWL(0 0 {ts + 1.5*period + delta + 1.5*dsat - edge/2} 0 {ts + 1.5*period + delta + 1.5*dsat + edge/2} {vdd}
+ {ts + 2*period + delta + 2*dsat - edge/2} {vdd} {ts + 2*period + delta + 2*dsat + edge/2} 0)
X2 divn 0 0 vdd vdd div sky130_fd_sc_hd__inv_1

* saturating trial's last period, then the measured trial
* Both follow the logic's prescaler counts, 32 to a period.
VCTRL ctrls 0 PWL(0 0 {ts+5*period/4} 0 {ts+5*period/4+edge} {vdd} {ts+7*period/4} {vdd} {ts+7*period/4+edge} 0
+ {t0+period/4} 0 {t0+period/4+edge} {vdd} {t0+3*period/4} {vdd} {t0+3*period/4+edge} 0
+ {t0+5*period/4} 0 {t0+5*period/4+edge} {vdd} {t0+7*period/4} {vdd} {t0+7*period/4+edge} 0)
VSELA selas 0 PWL(0 0 {t0+8*period/32} 0 {t0+8*period/32+edge} {vdd} {t0+39*period/32} {vdd} {t0+39*period/32+edge} 0)
VSELB selbs 0 PWL(0 0 {ts+41*period/32} 0 {ts+41*period/32+edge} {vdd} {ts+71*period/32} {vdd} {ts+71*period/32+edge} 0
+ {t0+41*period/32} 0 {t0+41*period/32+edge} {vdd} {t0+71*period/32} {vdd} {t0+71*period/32+edge} 0)
VEN ens 0 PWL(0 0 5n 0 {5n+edge} {vdd} {ts+72*period/32} {vdd} {ts+72*period/32+edge} 0
+ {t0+9*period/32} 0 {t0+9*period/32+edge} {vdd} {t0+72*period/32} {vdd} {t0+72*period/32+edge} 0)
VRST rsts 0 PWL(0 0 {t0-period/2} 0 {t0-period/2+edge} {vdd} {t0} {vdd} {t0+edge} 0)
VCLK clks 0 PWL(0 0 {ts+73*period/32} 0 {ts+73*period/32+edge} {vdd} {t0-period/2} {vdd} {t0-period/2+edge} 0
+ {t0+73*period/32} 0 {t0+73*period/32+edge} {vdd})
VBEN bens 0 {vdd}
X3 ctrls 0 0 vdd vdd ctrl sky130_fd_sc_hd__buf_1
X4 selas 0 0 vdd vdd sela sky130_fd_sc_hd__buf_1
X5 selbs 0 0 vdd vdd selb sky130_fd_sc_hd__buf_1
X6 ens 0 0 vdd vdd pden sky130_fd_sc_hd__buf_1
X7 rsts 0 0 vdd vdd cprst sky130_fd_sc_hd__buf_1
X8 clks 0 0 vdd vdd compclk sky130_fd_sc_hd__buf_1
X9 bens 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* time-to-voltage path
XBIAS vdd 0 en ib vbn vbnc vbp vbpc vr bias
XPD vdd 0 refd div ctrl pden up upb dn dnb pd
XCP vdd 0 vbp vbpc vbn vbnc up upb dn dnb sela selb cprst vr va vb cp
XCOMP vdd 0 compclk va vb q qb comp

* loads: DCO tail on VBN, logic input on Q
XTAIL vddl vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
X10 q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1

* start in the saturating trial's last period
* VA holds what its own period left, 0.3 V from VR on the side of the
* saturation, and VB its reset level.
.ic v(va)={va_start} v(vb)={0.6*vdd}

* The pump's charge settles only at reltol=1e-5: at 1e-4 single runs
* scattered by up to 10 ps, and the default 1e-3 read 50 ps low. Time steps
* are left to the error control. A run with search_step_ps set takes the
* search's solver settings and fixed step instead.
.option bypass=1 reltol=1e-5
.save v(q) v(va) v(vb)

.control
* the deck's period and release, which control lines cannot read
let period = 295e-9
let t0 = 30e-9 + 7*period/4
* bisection window, nearly twice the row's 112 ps; seven steps leave 3.1 ps
let lo = -200
let hi = 200
let va_decision_v = 0
let tdecide = t0 + 73*period/32
let tread = tdecide + 25n
* A probe run reads one trial at a known offset instead of bisecting
if abs(probe) > 0
  alterparam dt_ps = $&probe
  reset
  tran 200p $&tread 0 200p
  let q_fast = v(q)[length(v(q)) - 1] gt 0.8
  meas tran va_at_decision find v(va) at=$&tdecide > /dev/null
  meas tran vb_at_decision find v(vb) at=$&tdecide > /dev/null
  let va_decision_v = va_at_decision
  let vdiff_decision_mv = 1000*(va_at_decision - vb_at_decision)
  print q_fast va_decision_v vdiff_decision_mv
  quit
end

let step = 0
while step < bisect_steps
  let mid = (lo + hi)/2
  alterparam dt_ps = $&mid
  reset
  if search_step > 0
    option klu vntol=1e-5 abstol=1e-10 reltol=1e-3 bypass=0
    let tstep = search_step*1e-12
    tran $&tstep $&tread 0 $&tstep
  else
    tran 200p $&tread 0 200p
  end
  let vq = v(q)[length(v(q)) - 1]
  * Q high reads a fast DIV, so the flip lies above mid
  if vq > 0.8
    let lo = mid
  else
    let hi = mid
  end
  meas tran va_at_decision find v(va) at=$&tdecide > /dev/null
  let va_decision_v = va_at_decision
  destroy all
  let step = step + 1
end

* A bisection that never turned reads a wrong sense or a dead path
if (lo = -200) | (hi = 200)
  echo Error: the bisection ended at its window edge, lo $&lo ps, hi $&hi ps
else
  let t_threshold_ps = (lo + hi)/2
  print t_threshold_ps va_decision_v
end
.endc
.end
