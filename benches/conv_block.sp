bosrin_conv block testbench
.param fin=32e6 swing=0.17
.param enable_at={25n + 2/fin}
.param settled_at={10.25/fin}
.param tstop={enable_at + 100n + 20/fin}
.csparam enable_at={enable_at}
.csparam settled_at={settled_at}
.csparam off_from={enable_at - 2/fin}
.csparam tstop={tstop}
.csparam window={10/fin}
.csparam vmid={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* stage-4 outputs of the ring, high level at vdd, through the load resistance
vsrcp srcp 0 sin({vdd - swing/2} {swing/2} {fin} 0 0 0)
vsrcn srcn 0 sin({vdd - swing/2} {swing/2} {fin} 0 0 180)
rsrcp srcp inp 5k
rsrcn srcn inn 5k

ven ensrc 0 pwl(0 0 {enable_at} 0 {enable_at + 1n} {vdd})
ren ensrc en 1k

* settled rises at a crest of the input, so that the latch waits for the next low half
vsettled settledsrc 0 pwl(0 0 {settled_at} 0 {settled_at + 1n} {vdd})
rsettled settledsrc settled 1k

xconv inp inn en settled clk ready vdd vss bosrin_conv
cload clk 0 0.5p

.control
save v(clk) v(inp) v(inn) v(ready) i(vsupply)
tran 10p $&tstop
let window_from = tstop - window

* off figures over two whole input periods, so that the coupled input current averages out
meas tran clk_low max v(clk) from=$&off_from to=$&enable_at
meas tran clk_held max v(clk) from=$&enable_at to=$&settled_at
meas tran ready_low max v(ready) from=$&off_from to=$&settled_at
meas tran ready_rise when v(ready)=$&vmid rise=1 td=$&enable_at
meas tran first_pulse trig v(clk) val=$&vmid rise=1 td=$&enable_at targ v(clk) val=$&vmid fall=1 td=$&enable_at
meas tran idd_off avg i(vsupply) from=$&off_from to=$&enable_at
meas tran idd avg i(vsupply) from=$&window_from to=$&tstop
meas tran input_cross when v(inp)=v(inn) rise=1 td=$&window_from
meas tran clk_cross when v(clk)=$&vmid rise=1 td=$&input_cross
meas tran trise trig v(clk) val=$&vlow rise=1 td=$&window_from targ v(clk) val=$&vhigh rise=1 td=$&window_from
meas tran tfall trig v(clk) val=$&vhigh fall=1 td=$&window_from targ v(clk) val=$&vlow fall=1 td=$&window_from

let delay_ns = 1e9 * (clk_cross - input_cross)
let rise_ns = 1e9 * trise
let fall_ns = 1e9 * tfall
let idd_ua = -1e6 * idd
let idd_off_ua = -1e6 * idd_off
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "clk_low_v = $&clk_low"
let ready_ns = 1e9 * (ready_rise - settled_at)
let first_pulse_ns = 1e9 * first_pulse
echo "clk_held_v = $&clk_held"
echo "ready_low_v = $&ready_low"
echo "ready_ns = $&ready_ns"
echo "first_pulse_ns = $&first_pulse_ns"

linearize v(clk)
let high = v(clk) gt vmid
let first = floor((tstop - window) / (time[1] - time[0]))
let last = length(time) - 1
let duty_pct = 100 * mean(high[first,last])
echo "duty_pct = $&duty_pct"
.endc
.end
