bosrin_bias block testbench
.param tstop=8u ten=100n
.csparam tstop={tstop}
.csparam ten={ten}
.csparam supply={vdd}
.option method=gear

vsupply vdd 0 {vdd}
vground vss 0 0
vload load 0 {vdd}

ven ensrc 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren ensrc en 1k

xbias en ready vbn vbp vswref ibv ibr settle boost settled vdd vss bosrin_bias

* ring biases at their settled levels, and ready low
vnbias vbn 0 0.8
vpbias vbp 0 0.7
vready ready 0 0

* v2i input diode
vmeasibv vdiode ibv 0
xvdiode vdiode vdiode load load sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica amplifier diode
vmeasibr ibr rdiode 0
xrdiode rdiode rdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica amplifier gates on vswref, channel at vss
xgate1 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate2 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate3 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate4 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate5 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate6 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate7 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate8 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate9 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate10 vss vswref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* settle receivers and wire
xrecp1 out1 settle load load sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrecn1 out1 settle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrecp2 out2 settle load load sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrecn2 out2 settle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrecp3 out3 settle load load sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrecn3 out3 settle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrecp4 out4 settle load load sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrecn4 out4 settle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire settle vss 0.1p

* boost receivers and wire
xbrecp boostout boost load load sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbrecn boostout boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwireboost boost vss 40f

.control
save v(en) v(vswref) v(settle) v(boost) i(vmeasibv) i(vmeasibr) i(vsupply)
tran 1n $&tstop
linearize v(en) v(vswref) v(settle) v(boost) i(vmeasibv) i(vmeasibr) i(vsupply)

let n = length(time)
let index = vector(n)
let last = n - 1
let step = time[1] - time[0]
let tail = floor(n - 1e-6 / step)
let before = floor(90e-9 / step)
let half = supply / 2

let enhigh = v(en) gt half
let first_en = vecmin(index + n * (enhigh eq 0))
let t_en = time[first_en]

let vsw = supply - v(vswref)
let vsw_v = mean(vsw[tail,last])
echo "vsw_v = $&vsw_v"

let ibv = i(vmeasibv)
let iref_ua = 1e6 * mean(ibv[tail,last])
echo "iref_ua = $&iref_ua"
let iibr_ua = 1e6 * mean(i(vmeasibr)[tail,last])
echo "iibr_ua = $&iibr_ua"

let high = v(settle) gt half
let first_high = vecmin(index + n * (high eq 0))
let last_high = vecmax(index * high)
let settle_width_us = 1e6 * (time[last_high] - time[first_high])
echo "settle_width_us = $&settle_width_us"
let boost_high = v(boost) gt half
let boost_width_us = 1e6 * (time[vecmax(index * boost_high)] - time[vecmin(index + n * (boost_high eq 0))])
echo "boost_width_us = $&boost_width_us"

let ibv_final = mean(ibv[tail,last])
let ibv_off = abs(ibv - ibv_final) gt 0.01 * abs(ibv_final)
let bias_settle_us = 1e6 * (time[vecmax(index * ibv_off) + 1] - t_en)
echo "bias_settle_us = $&bias_settle_us"

let vsw_off = abs(vsw - vsw_v) gt 0.01 * vsw_v
let vswref_settle_us = 1e6 * (time[vecmax(index * vsw_off) + 1] - t_en)
echo "vswref_settle_us = $&vswref_settle_us"
let fall_error_mv = 1e3 * (vsw[last_high] - vsw_v)
echo "fall_error_mv = $&fall_error_mv"
let vsw_jump_mv = 1e3 * (vsw[last_high + floor(100e-9 / step)] - vsw[last_high - floor(10e-9 / step)])
echo "vsw_jump_mv = $&vsw_jump_mv"

let idd_ua = -1e6 * mean(i(vsupply)[tail,last])
echo "idd_ua = $&idd_ua"
let idd_off_ua = -1e6 * mean(i(vsupply)[20,before])
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
