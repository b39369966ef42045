* Comparator input pair noise

* The comparator has no DC state in which its pair integrates, so its noise
* is estimated on a replica of the pair and tail, biased as at the start of
* a decision: CLK high, both drains still at VDD, inputs at the pump's level.
VDD vdd 0 {vdd}
VCM cm 0 {0.6*vdd}
VIN inp cm dc 0 ac 1
VIN2 inn cm dc 0

* replica of the tail and pair, sizes from the comparator's netlist
XTAIL tl vdd 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58}
XP dp_s inp tl 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
XM dm_s inn tl 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}

* drain currents read into a differential output
VDP vdd dp_s 0
VDM vdd dm_s 0
HP dp 0 VDP 1k
HM dm 0 VDM 1k

.control
op
let tail_ua = (i(vdp) + i(vdm))*1e6
print tail_ua
noise v(dp,dm) VIN dec 10 1e6 1e10
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
