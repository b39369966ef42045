* Dump buffer loop gain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bias.spice
.include cells/cp.spice
.include cells/comp.spice

* supplies and bias
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
IB vdd ib 100u
VBEN bens 0 {vdd}
X1 bens 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
XBIAS vdd 0 en ib vbn vbnc vbp vbpc vr bias
XTAIL vddl vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering idle, both currents into the dump node, shared node parked
.param reset=1
VLO lo 0 0
VHI hi 0 {vdd}
VRS rsn 0 {vdd*(1 - reset)}
X2 lo 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
X3 hi 0 0 vdd vdd up sky130_fd_sc_hd__inv_1
X4 lo 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1
X5 hi 0 0 vdd vdd dn sky130_fd_sc_hd__inv_1
X6 hi 0 0 vdd vdd sela sky130_fd_sc_hd__inv_1
X9 hi 0 0 vdd vdd selb sky130_fd_sc_hd__inv_1
X10 rsn 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

* VR's input driven with a test signal, the buffer follows in unity gain
* The follower's loop gain is A = H/(1 - H), where H is DUMP over its input.
VIN vrin vr DC 0 AC 1
XCP vdd 0 vbp vbpc vbn vbnc up upb dn dnb sela selb rst vrin va vb cp

* comparator load, clock low
X7 lo 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
X8 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
XCOMP vdd 0 clk va vb q qb comp

.save v(xcp.dump) v(vrin) v(vr)

.control
* Run with the capacitors under reset on the dump node, then released
foreach state 1 0
  alterparam reset = $state
  reset
  ac dec 40 1e3 1e10
  let h = v(xcp.dump)/(v(vrin) - v(vr))
  let loop = h/(1 - h)
  let loop_db = db(loop)
  let loop_ph = 180*cph(loop)/pi

  * find the unity crossing without meas, so that only the margin is printed
  let k = 1
  let found = 0
  while (k < length(loop_db)) & (found = 0)
    if loop_db[k] < 0
      let found = 1
    else
      let k = k + 1
    end
  end
  let fraction = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
  let ph_unity = loop_ph[k-1] + fraction*(loop_ph[k] - loop_ph[k-1])
  let phase_margin_deg = 180 + ph_unity
  echo reset $state
  print phase_margin_deg
  destroy all
end
.endc
.end
