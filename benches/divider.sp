* Divider and reference path timing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bias.spice
.include cells/dco.spice
.include cells/coil.spice
.include cells/div4.spice
.include cells/retime.spice
.include cells/refbuf.spice

.param code=64 b1=0 b0=1 trel=1
.param bit6={floor(code/64)} bit5={floor(code/32)-2*floor(code/64)} bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* Supply and bias current
VDD vdd 0 {vdd}
IBIAS vdd ibias 100u
RBIAS vdd ibias 1meg

* Enable, rising at 1 ns through a kit inverter
VEN enb 0 PULSE({vdd} 0 1n 100p 100p 1 2)
XIEN enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* Code, half and band lines
V6 i6 0 PWL(0 0 100p {vdd*(1-bit6)})
V5 i5 0 PWL(0 0 100p {vdd*(1-bit5)})
V4 i4 0 PWL(0 0 100p {vdd*(1-bit4)})
V3 i3 0 PWL(0 0 100p {vdd*(1-bit3)})
V2 i2 0 PWL(0 0 100p {vdd*(1-bit2)})
V1 i1 0 PWL(0 0 100p {vdd*(1-bit1)})
V0 i0 0 PWL(0 0 100p {vdd*(1-bit0)})
VH ih 0 {vdd}
VB1 ib1 0 PWL(0 0 100p {vdd*(1-b1)})
VB0 ib0 0 PWL(0 0 100p {vdd*(1-b0)})
X6 i6 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_1
X5 i5 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_1
X4 i4 0 0 vdd vdd c4 sky130_fd_sc_hd__inv_1
X3 i3 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_1
X2 i2 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1
X1 i1 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
X0 i0 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
XH ih 0 0 vdd vdd hf sky130_fd_sc_hd__inv_1
XB1 ib1 0 0 vdd vdd bd1 sky130_fd_sc_hd__inv_1
XB0 ib0 0 0 vdd vdd bd0 sky130_fd_sc_hd__inv_1

* Bias, DCO and coil
XBIAS vdd 0 en ibias vbn vbnc vbp vbpc vr bias
XDCO vdd 0 en vbn tankp tankn c6 c5 c4 c3 c2 c1 c0 hf bd1 bd0 ck dco
XCOIL tankp tankn coil

* Release the prescaler's reset through a kit inverter
VRST rstsrc 0 PULSE(0 {vdd} {trel} 100p 100p 1 2)
XRSTBUF rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

* Divide, invert and retime as in the top level
XDIV vdd 0 ck rst pclk div4
XPCLKB pclk 0 0 vdd vdd pclkb sky130_fd_sc_hd__inv_1
XRET vdd 0 pclkb d div retime

* Toggle D on every rising prescaler edge
* The logic's counter changes DIV_D on that edge, half a prescaler period
* before the retime samples it, and a toggle gives a rising and a falling DIV
* edge in turn at any DCO frequency.
XTOGGLE vdd 0 pclk d dq retime
XDINV dq 0 0 vdd vdd d sky130_fd_sc_hd__inv_1

* Buffer the reference
* The reference pulse is 20 ns wide instead of half of 295 ns to keep the run short.
VREF refsrc 0 PULSE(0 {vdd} {trel+20n} 1n 1n 20n 295n)
RREF refsrc ref 200
XREF vdd 0 ref refd refbuf

* Load the outputs
* 10 fF stands for each detector input with its wire, and 5 fF for the wire on PCLK.
CPCLK pclk 0 5f
CDIV div 0 10f
CREFD refd 0 10f

.option bypass=1
.save v(vdd) v(tankp) v(tankn) v(rst) v(pclk) v(pclkb) v(div) v(ref) v(refd)

.control
* Choose the band whose code 64 is nearest the target
* Start at band 1 and walk towards the target until a band is no nearer. A
* higher band adds capacitance, so the frequency falls with the band.
set band = 1
set step = 0
set fbest = 0
set walking = 1
while $walking
  let b1 = floor($band/2)
  let b0 = $band - 2*b1
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  tran 10p 160n 0 10p
  let vd = v(tankp) - v(tankn)
  meas tran ta when vd=0 rise=1 td=100n > /dev/null
  meas tran tb when vd=0 rise=21 td=100n > /dev/null
  let f64 = 20/(tb - ta)
  echo band B1 $&b1 B0 $&b0 code 64 at $&f64 Hz
  if $step = 0
    set fbest = "$&f64"
    if f64 > 433.92e6
      set step = 1
    else
      set step = -1
    end
  else
    if abs(f64 - 433.92e6) < abs($fbest - 433.92e6)
      set fbest = "$&f64"
    else
      let previous = $band - $step
      set band = "$&previous"
      set walking = 0
    end
  end
  if $walking
    let following = $band + $step
    if following < 0 or following > 3
      set walking = 0
    else
      set band = "$&following"
    end
  end
end
let b1 = floor($band/2)
let b0 = $band - 2*b1
alterparam b1 = $&b1
alterparam b0 = $&b0
echo chosen band B1 $&b1 B0 $&b0

* Run the ends of the band with the prescaler released at 150 ns
alterparam trel = 150n
foreach word 0 127
  alterparam code = $word
  reset
  tran 10p 260n 0 10p
  let vh = 0.5*v(vdd)[0]
  let vd = v(tankp) - v(tankn)

  * Measure reset release to the first prescaler edge
  meas tran trst when v(rst)=vh fall=1 > /dev/null
  meas tran tq1 when v(pclk)=vh rise=1 td=$&trst > /dev/null
  let t_rst_to_q_ns = (tq1 - trst)*1e9
  echo "t_rst_to_q_ns = $&t_rst_to_q_ns"

  * Count 8 prescaler periods and the 32 DCO periods that start with them
  meas tran tqa when v(pclk)=vh rise=2 td=$&trst > /dev/null
  meas tran tqb when v(pclk)=vh rise=10 td=$&trst > /dev/null
  meas tran tda when vd=0 rise=1 td=$&tqa > /dev/null
  meas tran tdb when vd=0 rise=33 td=$&tqa > /dev/null
  let f_dco = 32/(tdb - tda)
  let f_q = 8/(tqb - tqa)
  let fmhz = f_dco/1e6
  echo "f_dco_code{$word}_mhz = $&fmhz"
  let fmhz = f_q/1e6
  echo "f_q_code{$word}_mhz = $&fmhz"
  let division_ratio = f_dco/f_q
  echo "division_ratio = $&division_ratio"

  * Measure the retime from its clock to each DIV edge
  meas tran tdivr when v(div)=vh rise=1 td=$&tq1 > /dev/null
  meas tran tdivf when v(div)=vh fall=1 td=$&tq1 > /dev/null
  let tfrom = tdivr - 2e-9
  meas tran tckr when v(pclkb)=vh rise=1 td=$&tfrom > /dev/null
  let tfrom = tdivf - 2e-9
  meas tran tckf when v(pclkb)=vh rise=1 td=$&tfrom > /dev/null
  let t_retime_rise_ps = (tdivr - tckr)*1e12
  let t_retime_fall_ps = (tdivf - tckf)*1e12
  echo "t_retime_rise_ps = $&t_retime_rise_ps"
  echo "t_retime_fall_ps = $&t_retime_fall_ps"
end

* Measure the reference buffer on the last run
meas tran trefr when v(ref)=vh rise=1 > /dev/null
meas tran trefdr when v(refd)=vh rise=1 > /dev/null
meas tran treff when v(ref)=vh fall=1 > /dev/null
meas tran trefdf when v(refd)=vh fall=1 > /dev/null
let t_refbuf_rise_ps = (trefdr - trefr)*1e12
let t_refbuf_fall_ps = (trefdf - treff)*1e12
echo "t_refbuf_rise_ps = $&t_refbuf_rise_ps"
echo "t_refbuf_fall_ps = $&t_refbuf_fall_ps"
.endc

.end
