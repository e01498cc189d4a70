bosrin start-up from enable at code 32, against the frequency that the macro settles to
.param vctrl=0.3
.include circuits/bosrin_core.spice
.include circuits/bosrin.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* enable with a 1 ns edge at 100 ns
venable ensource 0 pwl(0 0 100n 0 101n {vdd})
renable ensource en 1k

* control voltage through the pad and its wire
vcontrol ctrlsource 0 {vctrl}
rcontrol ctrlsource vctrl 10k

* code 32 from the trim pins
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

* device noise at the first stage, near a 5 kOhm load's in 50 MHz (1.8 pA/rtHz), because a
* noiseless ring that starts in balance can stay there; a new value every 10 ns, since a
* new value every 1 ns made ngspice take 8 points a nanosecond in place of 5
inoisep xtop.xcore.out1p vss dc 0 trrandom(2 10n 0 12.9n)
inoisen xtop.xcore.out1n vss dc 0 trrandom(2 10n 0 12.9n)

* 20 us: a residual that the vbp filter carries past settle decays with about 5 us, and the
* post refuses a run whose clock still moves by 0.1% between the halves of its last 2 us
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(ready)
tran 0.1n 20u 0 0.2n
wrdata startup.data v(clk) v(en) v(ready)
.endc
.end
