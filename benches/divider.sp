* Divider and reference path timing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/div4.spice
.include cells/retime.spice
.include cells/refbuf.spice

.param tck={1/433.92e6}
.param tq={4*tck}
.param trel=20.3n

* Supply the cells
VDD vdd 0 {vdd}

* Drive CK through a kit inverter
VCK cksrc 0 PULSE(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
XCKBUF cksrc 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2

* Release RST through a kit inverter
VRST rstsrc 0 PULSE(0 {vdd} {trel} 100p 100p 1u 2u)
XRSTBUF rstsrc 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

* Divide and retime
XDIV vdd 0 ck rst q div4
XRET vdd 0 q d div retime

* Change D about 3 ns after a prescaler edge
VD dsrc 0 PULSE(0 {vdd} {trel+7.2n} 200p 200p {2*tq-200p} {4*tq})
XDBUF dsrc 0 0 vdd vdd d sky130_fd_sc_hd__buf_1

* Buffer the reference
* The reference pulse is 20 ns wide instead of half of 295 ns to keep the run short.
VREF refsrc 0 PULSE(0 {vdd} 25n 1n 1n 20n 295n)
RREF refsrc ref 200
XREF vdd 0 ref refd refbuf

* Load the outputs
* The counter's adc_bridge adds nothing to q, and 10 fF stands for each
* detector input with its wire.
CQ q 0 10f
CDIV div 0 10f
CREFD refd 0 10f

.option bypass=1
.save v(vdd) v(ck) v(rst) v(q) v(d) v(div) v(ref) v(refd)

.control
tran 5p 95n 0 10p
let half = 0.5*v(vdd)
let vh = half[0]

* Measure RST falling to the first prescaler edge
meas tran trst when v(rst)=vh fall=1 > /dev/null
meas tran tq1 when v(q)=vh rise=1 > /dev/null
let t_rst_to_q_ns = (tq1 - trst)*1e9
echo "t_rst_to_q_ns = $&t_rst_to_q_ns"

* Measure the prescaler frequency over four periods
meas tran tq2 when v(q)=vh rise=2 > /dev/null
meas tran tq6 when v(q)=vh rise=6 > /dev/null
let f_q_mhz = 4/(tq6 - tq2)/1e6
echo "f_q_mhz = $&f_q_mhz"

* Average the retime delay over both DIV edges
meas tran tckr when v(q)=vh rise=2 > /dev/null
meas tran tdr when v(div)=vh rise=1 > /dev/null
meas tran tckf when v(q)=vh rise=4 > /dev/null
meas tran tdf when v(div)=vh fall=1 > /dev/null
let t_retime_ckq_ps = 0.5*((tdr - tckr) + (tdf - tckf))*1e12
echo "t_retime_ckq_ps = $&t_retime_ckq_ps"

* Average the reference buffer delay over both edges
meas tran trefr when v(ref)=vh rise=1 > /dev/null
meas tran trefdr when v(refd)=vh rise=1 > /dev/null
meas tran treff when v(ref)=vh fall=1 > /dev/null
meas tran trefdf when v(refd)=vh fall=1 > /dev/null
let t_refbuf_ps = 0.5*((trefdr - trefr) + (trefdf - treff))*1e12
echo "t_refbuf_ps = $&t_refbuf_ps"
.endc

.end
