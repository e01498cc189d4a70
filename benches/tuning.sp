bosrin tuning from 0.10 to 0.60 V at code 32
.param vctrl=0.3
.include circuits/bosrin_core.spice
.include circuits/bosrin.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable ensource 0 {vdd}
renable ensource en 1k
vcontrol ctrlsource 0 {vctrl}
rcontrol ctrlsource vctrl 10k
vhigh trimhigh 0 {vdd}
rtrim5 trimhigh trim5 1k
rtrim4 vss trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k

xtop vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk ready bosrin
cload clk vss 0.5p

* ready into one gate
xreadyp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* each point starts from its settled operating point. without the dc-only shorts
* across the stages' outputs the macro's operating point falls back to a snapshot of
* the oscillating ring, which left vbp up to 33 mV off and moved a point by 0.3 to 5%.
* a 2 ns kick then starts the ring
lbalance1 xtop.xcore.out1p xtop.xcore.out1n 1e9
lbalance2 xtop.xcore.out2p xtop.xcore.out2n 1e9
lbalance3 xtop.xcore.out3p xtop.xcore.out3n 1e9
lbalance4 xtop.outp xtop.outn 1e9
ikick xtop.xcore.out1p vss pulse(0 20u 0 1n 1n 2n 1)

.control
set wr_singlescale
set wr_vecnames
* every 25 mV, so that the straight segments between points stay within 0.02%
* of the curve and the 16 and 48 MHz crossings are interpolated closely
let millivolts = 100
while millivolts < 601
  let volts = millivolts / 1000
  set tag = "$&millivolts"
  alterparam vctrl = $&volts
  reset
  save v(clk) v(xtop.outp) v(xtop.outn) v(xtop.vbp) v(xtop.vbn)
  tran 0.1n 1.5u 0 0.2n
  wrdata tuning_{$tag}.data v(clk) v(xtop.outp) v(xtop.outn) v(xtop.vbp) v(xtop.vbn)
  let millivolts = millivolts + 25
end
.endc
.end
