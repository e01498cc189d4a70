bosrin replica low level against the ring's at a fixed code
.param vctrl=0.3 code=32
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
* the leaf blocks, which a configuration that lists them replaces
.include circuits/bosrin_bias.spice
.include circuits/bosrin_v2i.spice
.include circuits/bosrin_replica.spice
.include circuits/bosrin_replica_dac.spice
.include circuits/bosrin_delay.spice
.include circuits/bosrin_dac.spice
.include circuits/bosrin_conv.spice
.include circuits/bosrin_core.spice
.include circuits/bosrin.spice

vsupply vdd 0 {vdd}
vground vss 0 0
venable ensource 0 {vdd}
renable ensource en 1k
vcontrol ctrlsource 0 {vctrl}
rcontrol ctrlsource vctrl 10k

* trim pins from the code, each through 1 kOhm
vtrim5 src5 0 {vdd*bit5}
vtrim4 src4 0 {vdd*bit4}
vtrim3 src3 0 {vdd*bit3}
vtrim2 src2 0 {vdd*bit2}
vtrim1 src1 0 {vdd*bit1}
vtrim0 src0 0 {vdd*bit0}
rtrim5 src5 trim5 1k
rtrim4 src4 trim4 1k
rtrim3 src3 trim3 1k
rtrim2 src2 trim2 1k
rtrim1 src1 trim1 1k
rtrim0 src0 trim0 1k

xtop vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk ready bosrin
cload clk vss 0.5p

* ready into one gate
xreadyp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the operating point is the settled one with en high, and the first stage
* is pulled off balance only while it is found, so that the ring starts
.ic v(xtop.xcore.out1p)=1.2

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xtop.xcore.out2p) v(xtop.xcore.out2n) v(xtop.xreplica.rl)
tran 0.1n 1.5u 0 0.2n
wrdata replica_match.data v(clk) v(xtop.xcore.out2p) v(xtop.xcore.out2n) v(xtop.xreplica.rl)
.endc
.end
