* meridian-cal search from reset

* Supply through its source impedance, with optional square ripple
VSUP vsup 0 dc {vdd} pulse({vdd - ripple/2} {vdd + ripple/2} {ripple_delay} 1n 1n {ripple_period/2 - 1n} {ripple_period})
RSUP vsup vdd 2

* Reference, divided by 128 off-block, and reset release 10 ns after a rising edge.
* Reset is held over one falling and one rising edge so that the logic's
* asynchronous resets, which see no edge at time zero, are applied by the clock.
VREF refsrc 0 pulse({vdd} 0 10n 200p 200p {tref/2 - 200p} {tref})
RREF refsrc ref 100
VRST rstsrc 0 pulse(0 {vdd} {10n + tref/2 + 10n} 200p 200p 1 2)
RRST rstsrc rst_n 100

* Bias current with its source impedance
IIB vdd ibias 100u
RIB vdd ibias 1Meg

* Band bits through kit inverters
VB1 b1n 0 {vdd * (1 - band_b1)}
VB0 b0n 0 {vdd * (1 - band_b0)}
XB1 b1n 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
XB0 b0n 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1

* Device under test
* The coil is pre-warped for the fixed step. The trapezoidal rule maps the
* tank's exp(j w h) to a step of phase 2 atan(w h/2), so the tank runs at
* (2/h) atan(w0 h/2) and not w0 = 1/sqrt(LC). With L scaled by
* warp = ((w h/2)/tan(w h/2))^2, w the target's angular frequency, the
* integrated tank runs at w, 108 kHz higher than unwarped at 20 ps and 433.92 MHz.
.model meridian_logic d_cosim (simulation="$ROOT/build/meridian_logic.so" delay=10e-12)
XDUT vdd 0 rst_n ref ibias b1 b0 code6 code5 code4 code3 code2 code1 code0 half done tankp tankn
+ meridian_cal warp={warp}

* Output loads, each a kit inverter input
XL6 code6 0 0 vdd vdd nc6 sky130_fd_sc_hd__inv_1
XLD done 0 0 vdd vdd ncd sky130_fd_sc_hd__inv_1

* KLU and looser absolute tolerances take a fifth off each search. Device
* bypass is left off: with it the pump's charge drifted, and the threshold
* bench at these settings read 25 to 113 ps from its settled figure. Without
* bypass the threshold bench reads its settled figure at 15 and 20 ps steps
* (make review-solver), and did at 10 ps. The step, 20 ps (tstep, from
* meridian_cal/bench.py), takes half the time points of a 10 ps step. It costs
* the LC tank a trapezoidal frequency error of (w h)^2/12, 108 kHz low,
* against 27 kHz at 10 ps, which the coil's pre-warp above takes out.
.option klu vntol=1e-5 abstol=1e-10
.save v(ref) v(rst_n) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half)
+ v(xdut.refd) v(xdut.div) v(xdut.hold) i(vsup) v(xdut.va) v(xdut.vb) v(xdut.comp_clk)

.tran {tstep} {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata search.dat v(ref) v(rst_n) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(xdut.refd) v(xdut.div) v(xdut.hold) i(vsup) v(xdut.va) v(xdut.vb) v(xdut.comp_clk)
.endc
.end
