DCO band selection and code span
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/dco.spice
.include cells/coil.spice

.param code=64 half=0 b1=0 b0=0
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
* The sources carry the inverted level and ramp in over 100 ps before the tail is enabled.
V6 i6 0 PWL(0 0 100p {vdd*(1-bit6)})
V5 i5 0 PWL(0 0 100p {vdd*(1-bit5)})
V4 i4 0 PWL(0 0 100p {vdd*(1-bit4)})
V3 i3 0 PWL(0 0 100p {vdd*(1-bit3)})
V2 i2 0 PWL(0 0 100p {vdd*(1-bit2)})
V1 i1 0 PWL(0 0 100p {vdd*(1-bit1)})
V0 i0 0 PWL(0 0 100p {vdd*(1-bit0)})
VH ih 0 PWL(0 0 100p {vdd*(1-half)})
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

* Prescaler input stand-in
XLOAD ck 0 0 vdd vdd ckload sky130_fd_sc_hd__inv_2

.save v(tankp) v(tankn)

.control
set errbest = 1e12
set best1 = 0
set best0 = 0

* Run code 64 in every band
foreach bit1 0 1
  foreach bit0 0 1
    alterparam b1 = $bit1
    alterparam b0 = $bit0
    reset
    tran 10p 200n 0 10p
    let vd = v(tankp) - v(tankn)
    * Count 20 periods, so that band 11 at ss_cold (about 370 MHz) still fits the run.
    meas tran ta when vd=0 rise=1 td=100n >> measures.log
    meas tran tb when vd=0 rise=21 td=100n >> measures.log
    let f64 = 20/(tb - ta)
    let err = abs(f64 - 433.92e6)
    echo band B1 $bit1 B0 $bit0 code 64 at $&f64 Hz
    if err < $errbest
      set errbest = "$&err"
      set best1 = $bit1
      set best0 = $bit0
    end
  end
end
echo chosen band B1 $best1 B0 $best0

* Run codes 8 and 119 with HALF on
alterparam b1 = $best1
alterparam b0 = $best0
alterparam half = 1
foreach word 8 119
  alterparam code = $word
  reset
  tran 2p 300n 0 2p
  let vd = v(tankp) - v(tankn)
  meas tran ta when vd=0 rise=1 td=150n >> measures.log
  meas tran tb when vd=0 rise=61 td=150n >> measures.log
  let fmhz = 60/(tb - ta)/1e6
  echo "f_code{$word}_mhz = $&fmhz"
end
.endc

.end
