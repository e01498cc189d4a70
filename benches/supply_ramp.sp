bosrin start-up from a supply ramp with enable tied high
.param vctrl=0.3
.include circuits/bosrin_core.spice
.include circuits/bosrin.spice

vsupply vdd 0 pwl(0 0 20u {vdd})
vground vss 0 0
renable vdd en 1k
vcontrol ctrlsource 0 {vctrl}
rcontrol ctrlsource vctrl 10k
rtrim5 vdd trim5 1k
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

* device noise at the first stage, near a 5 kOhm load's in 50 MHz (1.8 pA/rtHz), because a
* noiseless ring that starts in balance can stay there; a new value every 10 ns, since a
* new value every 1 ns made ngspice take 8 points a nanosecond in place of 5
inoisep xtop.xcore.out1p vss dc 0 trrandom(2 10n 0 12.9n)
inoisen xtop.xcore.out1n vss dc 0 trrandom(2 10n 0 12.9n)

* 3 us past the ramp: settle falls within 0.3 us of its end, the clock settles within about
* 0.4 us of it, and the last microsecond gives the final frequency
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xtop.xbias.nref)
tran 0.1n 23u 0 0.2n
wrdata ramp.data v(clk) v(xtop.xbias.nref)
.endc
.end
