DCO array cells, on and off capacitance at 434 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/dco.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* Code levels through kit inverters
VHI hin 0 0
VLO lon 0 {vdd}
XHI hin 0 0 vdd vdd on sky130_fd_sc_hd__inv_1
XLO lon 0 0 vdd vdd off sky130_fd_sc_hd__inv_1

* Each cell between its own tank nodes, driven 1 V differential about mid-supply
.subckt tank TP TN
VP TP CM dc 0 ac 0.5
VN TN CM dc 0 ac -0.5
VCM CM 0 {vdd/2}
.ends tank

XT0ON t0on n0on tank
XA0ON t0on n0on on vdd 0 dco_bit0
XT0OFF t0off n0off tank
XA0OFF t0off n0off off vdd 0 dco_bit0
XT1ON t1on n1on tank
XA1ON t1on n1on on vdd 0 dco_bit1
XT1OFF t1off n1off tank
XA1OFF t1off n1off off vdd 0 dco_bit1
XT2ON t2on n2on tank
XA2ON t2on n2on on vdd 0 dco_bit2
XT2OFF t2off n2off tank
XA2OFF t2off n2off off vdd 0 dco_bit2
XT3ON t3on n3on tank
XA3ON t3on n3on on vdd 0 dco_bit3
XT3OFF t3off n3off tank
XA3OFF t3off n3off off vdd 0 dco_bit3
XT4ON t4on n4on tank
XA4ON t4on n4on on vdd 0 dco_bit4
XT4OFF t4off n4off tank
XA4OFF t4off n4off off vdd 0 dco_bit4
XT5ON t5on n5on tank
XA5ON t5on n5on on vdd 0 dco_bit5
XT5OFF t5off n5off tank
XA5OFF t5off n5off off vdd 0 dco_bit5
XT6ON t6on n6on tank
XA6ON t6on n6on on vdd 0 dco_bit6
XT6OFF t6off n6off tank
XA6OFF t6off n6off off vdd 0 dco_bit6
XTHON thon nhon tank
XAHON thon nhon on vdd 0 dco_half
XTHOFF thoff nhoff tank
XAHOFF thoff nhoff off vdd 0 dco_half

.control
ac lin 1 434e6 434e6
let omega = 2*pi*434e6
let worst = 0

* Capacitance from the quadrature current of the 1 V drive, in fF
foreach cell 0 1 2 3 4 5 6 h
  let con = -imag(i(v.xt{$cell}on.vp))/omega*1e15
  let coff = -imag(i(v.xt{$cell}off.vp))/omega*1e15
  let ratio = coff/con
  if ratio > worst
    let worst = ratio
  end
  echo "cell_{$cell}_on_ff = $&con"
  echo "cell_{$cell}_off_ff = $&coff"
  echo "cell_{$cell}_off_ratio = $&ratio"
end

* HALF against bit 0, switched capacitance
let half_switched = -imag(i(v.xthon.vp) - i(v.xthoff.vp))
let lsb_switched = -imag(i(v.xt0on.vp) - i(v.xt0off.vp))
let half_ratio = half_switched/lsb_switched
echo "half_ratio = $&half_ratio"
echo "off_ratio_max = $&worst"
.endc
.end
