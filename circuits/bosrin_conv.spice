.subckt bosrin_conv inp inn en settled clk ready vdd vss

* level shift
* about 97 kOhm, so about 10 uA with the sources near 0.95 V
* 4 um^2 followers, so that their offset stays under 3 mV sigma
xfolp vdd inp shiftp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoln vdd inn shiftn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp shiftp sinkp vss sky130_fd_pr__res_high_po w=0.35 l=97
xsinkn shiftn sinkn vss sky130_fd_pr__res_high_po w=0.35 l=97
xsinkswp sinkp en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkswn sinkn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* self-biased amplifier
* long pairs for gain, because with short ones the duty cycle drifts past 55% at ff, 70 C and 1.62 V
xpairnp bias shiftp tailn vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 ad=1.247 as=1.247 pd=9.18 ps=9.18
xpairnn ampout shiftn tailn vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 ad=1.247 as=1.247 pd=9.18 ps=9.18
* low-vt pmos matches at 10.9 mV um, so this half has four times the area of the nmos one
xpairpp bias shiftp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
xpairpn ampout shiftn tailp vdd sky130_fd_pr__pfet_01v8_lvt w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
xtailn tailn bias foot vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xtailp tailp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.35 ad=1.508 as=1.508 pd=10.98 ps=10.98

* disable
xfootsw foot en vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* bias is pulled to vdd while disabled, so the pmos tail is off as well
xbiaspull bias en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable gate
* low-Vt pmos, so that the trip point follows the amplifier's pmos half
xgatep1 gated ampout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep2 gated en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgaten1 gated ampout gatestack vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xgaten2 gatestack en vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* output buffer
* standard pmos here, since low-Vt devices of these widths leak about 3 uA at ff_hot with clk held low
* the first stage is a nor with held, which keeps clk low until the release latch is set
xbuf1q buf1mid held vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1p stage1 gated buf1mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1n stage1 gated vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf1m stage1 held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbuf2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.9 ns edges into 0.5 pF at ss_cold
xbuf3p clk stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbuf3n clk stage2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ampout and en, for the sampling latch
xrunp running gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunn running gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling latch, set by settled while ampout is high
* both latches power up cleared with en tied high: the low-vt keeper holds the cleared side from
* about 0.45 V, where the standard forward pmos is still off, and the capacitors hold it on a fast ramp
xsamplereset sampleb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsampleclock sampleb running samplemid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplesettled samplemid settled samplefoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsampleenable samplefoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplekeepp sampleb sampled vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplekeepn sampleb sampled samplefoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplefwdp sampled sampleb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplefwdn sampled sampleb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplebcap sampleb vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsampledcap sampled vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* release latch, set from the sampling latch while ampout is low
* clk is thus released just after a falling edge of ampout, half a period before its first rise,
* so that a settled edge at any phase gives a whole first pulse
xholdreset held en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdclock held gated holdmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdsampled holdmid sampled holdfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdenable holdfoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdkeepp held released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdkeepn held released holdfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdfwdp released held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdfwdn released held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheldcap held vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xreleasedcap released vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ready
xreadyp ready held vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadyn ready held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
