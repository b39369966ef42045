* Comparator offset after a previous decision of each sign
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/comp.spice

* common mode, differences and timing
.param swing=0.11
.param vcm={0.6*vdd-swing}
.param diff_mv=0
.param previous_mv=20
.param edge=100p
.param t_first=5n
.param t_hold=70n
.param t_reset=150n
.param t_second={t_first + t_hold + t_reset}
.param t_change={t_first + 10n}

* supply
VDD vdd 0 {vdd}

* clock, inverted by the driver
* Reset is kept at its shortest, 150 ns, so that any state left by the
* first decision is still there at the second.
VCLK clkn 0 PULSE({vdd} 0 {t_first - edge/2} {edge} {edge} {t_hold - edge} {t_hold + t_reset})
X1 clkn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* inputs on the pump capacitors
* The sources set the previous decision's difference, then step to the
* measured one 10 ns into the first decision. About 18 time constants are
* left before the second rising edge. A run that left the inputs floating
* from 5 ns before that edge read the same offsets.
VP inp_source 0 PWL(0 {vcm + previous_mv*0.5m} {t_change} {vcm + previous_mv*0.5m} {t_change + 1n} {vcm + diff_mv*0.5m})
VN inn_source 0 PWL(0 {vcm - previous_mv*0.5m} {t_change} {vcm - previous_mv*0.5m} {t_change + 1n} {vcm - diff_mv*0.5m})
RP inp_source inp 5k
RN inn_source inn 5k
XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCN inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
CWP inp 0 10f
CWN inn 0 10f

* comparator and its logic load
XCOMP vdd 0 clk inp inn q qb comp
X2 q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1

* The bisection resolves 0.01 mV, and reltol=1e-4 moved it by one step.
.option reltol=1e-5
.save v(q) v(clk) v(vdd)

.control
* the deck's timing, which control lines cannot read
let t_second = 225n
let t_read = t_second + 20n
let t_late = t_second + 50n
let window = 10
let steps = 11

* bisect after a previous decision high, then low
* The previous difference lies outside the window, so it sets its sign
* whatever the offset.
let sign = 1
while sign > -2
  let previous = 20*sign
  alterparam previous_mv = $&previous
  let lo = -window
  let hi = window
  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    alterparam diff_mv = $&mid
    reset
    tran 50p $&t_read 0 200p
    let vhalf = v(vdd)[0]/2
    let q_after = v(q)[length(v(q)) - 1]
    * Q high means the difference lies above the offset
    if q_after > vhalf
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end

  if (lo = -window) | (hi = window)
    echo Error: the bisection ended at its window edge between $&lo and $&hi mV
  end
  if sign > 0
    let offset_mv = (lo + hi)/2
  else
    let offset_after_low_mv = (lo + hi)/2
  end
  let sign = sign - 2
end

* time a decision 0.1 mV beyond the offset, against the held state
* Q must have held the first decision through reset and must change here.
let decision_ns = 0
let sign = 1
while sign > -2
  let previous = 20*sign
  if sign > 0
    let test = offset_mv - 0.1
  else
    let test = offset_after_low_mv + 0.1
  end
  alterparam previous_mv = $&previous
  alterparam diff_mv = $&test
  reset
  tran 50p $&t_late 0 200p
  let vhalf = v(vdd)[0]/2
  meas tran q_held find v(q) at=$&t_second > /dev/null
  let q_final = v(q)[length(v(q)) - 1]
  if ((q_held > vhalf) <> (sign > 0)) | ((q_final > vhalf) = (sign > 0))
    echo Error: Q did not hold the first decision or did not change within 50 ns
  else
    meas tran clock_rise when v(clk)=$&vhalf rise=2 > /dev/null
    meas tran q_change when v(q)=$&vhalf cross=last > /dev/null
    let time_ns = (q_change - clock_rise)*1e9
    if time_ns > decision_ns
      let decision_ns = time_ns
    end
  end
  destroy all
  let sign = sign - 2
end

* print the figures
let memory_mv = abs(offset_mv - offset_after_low_mv)
print offset_mv offset_after_low_mv memory_mv decision_ns
.endc
.end
