* HOLD launch flop from reset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/refbuf.spice
.include cells/launch.spice

.param tref=40n
.param ten=40n
.param treq=60n

VDD vdd 0 {vdd}

* Release reset through two kit inverters as in the top level
VRST rstn 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
XEN1 rstn 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
XEN2 en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* Drive the requests as the logic does after its reset
* The release request rises between the references' edges, once the enable is high.
VHREQ hreq_b 0 0
VREL rel_b 0 PWL(0 {vdd} {treq} {vdd} {treq+100p} 0)
XIHREQ hreq_b 0 0 vdd vdd hreq sky130_fd_sc_hd__inv_1
XIREL rel_b 0 0 vdd vdd rel sky130_fd_sc_hd__inv_1

* Buffer two references in opposite phase
* REF_A is high and REF_B low at time zero and when the enable rises, so one
* flop meets reset and release with CK high and the other with CK low. The
* period is 40 ns instead of 295 ns to keep the run short, which a static
* flop allows.
VREFA refa 0 PULSE({vdd} 0 10n 1n 1n {tref/2-1n} {tref})
VREFB refb 0 PULSE(0 {vdd} 10n 1n 1n {tref/2-1n} {tref})
XREFA vdd 0 refa refda refbuf
XREFB vdd 0 refb refdb refbuf

* Launch flops
XA vdd 0 en_b refda rel hreq hold_a launch
XB vdd 0 en_b refdb rel hreq hold_b launch

* Load HOLD and REFD
* HOLD carries 10 fF of wire and about 10 fF of gates in the pump and prescaler.
CHOLDA hold_a 0 20f
CHOLDB hold_b 0 20f
CREFDA refda 0 5f
CREFDB refdb 0 5f

* Start both flops with Q high
* Both slaves hold a 1. XA's master, closed while CK is high, holds it too,
* and XB's master, open while CK is low, follows REQ.
.ic v(xa.m1)={vdd} v(xa.m2)=0 v(xa.m3)={vdd} v(xa.s1)=0 v(xa.q)={vdd} v(xa.s3)=0
.ic v(xa.holdb)={vdd} v(hold_a)=0
.ic v(xb.m1)=0 v(xb.m2)={vdd} v(xb.m3)=0 v(xb.s1)=0 v(xb.q)={vdd} v(xb.s3)=0
.ic v(xb.holdb)={vdd} v(hold_b)=0

.save v(vdd) v(en) v(rel) v(refda) v(refdb) v(hold_a) v(hold_b)

.control
tran 2p 100n 0 2p
let vh = 0.5*v(vdd)[0]
let vtop = v(vdd)[0]
meas tran tenable when v(en)=vh rise=1 > /dev/null
meas tran trequest when v(rel)=vh rise=1 > /dev/null
echo enable high at $&tenable s, release request at $&trequest s

foreach flop a b
  echo flop $flop

  * Time for reset to lift HOLD out of the Q-high state
  meas tran thigh when v(hold_$flop)=vh rise=1 > /dev/null
  let t_reset_ps = thigh*1e12
  echo "t_reset_ps = $&t_reset_ps"

  * Lowest HOLD from 5 ns into reset up to the launching REFD edge
  * The slave latch takes about 1.2 ns to reset at ss_cold.
  meas tran tedge when v(refd$flop)=vh rise=1 td=$&trequest > /dev/null
  meas tran vlow min v(hold_$flop) from=5n to=$&tedge > /dev/null
  let hold_min_pct = 100*vlow/vtop
  echo "hold_min_pct = $&hold_min_pct"

  * First HOLD fall after 5 ns against the launching REFD edge
  meas tran tfall when v(hold_$flop)=vh fall=1 td=5n > /dev/null
  let t_launch_ps = (tfall - tedge)*1e12
  echo "t_launch_ps = $&t_launch_ps"
end
.endc

.end
