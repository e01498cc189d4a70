bosrin_v2i block testbench
.param tstop=6u
.csparam tstop={tstop}
.csparam vmid={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0

* control voltage through pad and wire
vctrlsrc ctrlsrc 0 {vctrl}
rctrl ctrlsrc vctrl 10k

* the dc values hold en high and settle and boost low for the linearity sweep
ven ensrc 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
ren ensrc en 1k
vsettle settlesrc 0 dc 0 pwl(0 0 150n 0 151n {vdd} 1.15u {vdd} 1.151u 0)
rsettle settlesrc settle 1k
vboost boostsrc 0 dc 0 pwl(0 0 150n 0 151n {vdd} 0.85u {vdd} 0.851u 0)
rboost boostsrc boost 1k

* bias block stand-in, 10 uA sink at ibv while en is high
vrefsupply refsupply 0 {vdd}
iref refsupply refdiode 10u
xrefdiode refdiode refdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink sinkdrain refdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkswitch ibv en sinkdrain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xv2i vctrl ibv en settle boost vbn vdd vss bosrin_v2i

* gates of five ring tails
vtailsupply tailsupply 0 1
vtailmeter tailsupply taildrain 0
xtails taildrain vbn vss vss sky130_fd_pr__nfet_01v8 w=275.1 l=4 nf=655 ad=79.78 as=79.78 pd=930.1 ps=930.1

.control
save v(vbn) v(en) v(settle) v(ctrlsrc) i(vsupply) i(vtailmeter)
op
set vbn_op = "$&v(vbn)"

tran 1n $&tstop 0 2n

let tend = tstop
let tbegin = tstop - 100n
meas tran ten when v(en)=$&vmid rise=1
meas tran tfall when v(settle)=$&vmid fall=1
meas tran vbn_end find v(vbn) at=$&tend
meas tran vbn_fall find v(vbn) at=$&tfall
meas tran itail avg i(vtailmeter) from=$&tbegin to=$&tend
meas tran idd avg i(vsupply) from=$&tbegin to=$&tend

let outside = abs(v(vbn) - vbn_end) gt 1.5m
let tlast = vecmax(outside * time)
let vbn_settle_us = 1e6 * (tlast - ten)
let after = time ge tfall
let vbn_jump_mv = 1e3 * vecmax(after * abs(v(vbn) - vbn_fall))
let i_tail_ua = 1e6 * itail
let idd_ua = -1e6 * idd
echo "i_tail_ua = $&i_tail_ua"
echo "vbn_v = $&vbn_end"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vbn_jump_mv = $&vbn_jump_mv"
echo "idd_ua = $&idd_ua"
let vbn_end_vs_dc_mv = 1e3 * (vbn_end - $vbn_op)
echo "vbn_end_vs_dc_mv = $&vbn_end_vs_dc_mv"

dc vctrlsrc 0.1 0.6 0.1
let current = i(vtailmeter)
let control = v(ctrlsrc)
let count = length(current)
let xmean = mean(control)
let ymean = mean(current)
let slope = mean((control - xmean) * (current - ymean)) / mean((control - xmean) ^ 2)
let fit = ymean + slope * (control - xmean)
let lin_err_pct = 100 * vecmax(abs(current - fit)) / current[count - 1]
echo "lin_err_pct = $&lin_err_pct"
.endc
.end
