bosrin ring core at code 32 and vctrl 0.30 V from its settled operating point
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

xtop vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk bosrin
cload clk vss 0.5p

* the biases start settled; the first stage is pulled off balance only while
* the operating point is found, so that the ring starts
.ic v(xtop.xcore.out1p)=1.2

* ten clock periods from 1.0 us, after the ring has reached its amplitude,
* and ten from 0.5 us to show that it has
.control
save v(clk) v(vdd)
tran 0.1n 1.5u 0 0.2n
meas tran supply avg v(vdd) from=0.5u to=1.5u
let level = supply / 2
meas tran early when v(clk)=$&level rise=1 td=0.5u
meas tran earlyend when v(clk)=$&level rise=11 td=0.5u
meas tran first when v(clk)=$&level rise=1 td=1.0u
meas tran last when v(clk)=$&level rise=11 td=1.0u
let early_mhz = 10 / (earlyend - early) / 1e6
let freq_mhz = 10 / (last - first) / 1e6
print early_mhz freq_mhz
.endc
.end
