.subckt bosrin_v2i vctrl ibv en settle boost vbn vdd vss

* enable, settle and boost inverters
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstinvp settleb settle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstinvn settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbsinvp boostb boost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsinvn boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ota tail, 5 uA from the 10 uA at ibv
* the drop on xrcas puts ibv near 0.3 V below pbias, where it biases the mirror cascodes
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xrcas pbias ibv vss sky130_fd_pr__res_high_po w=0.35 l=32
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* ota pair and mirror
* the pair wells go to vdd rather than to tail. their body effect lifts the tail far enough that xinp stays saturated at vctrl 0.10 V
xinp mirror vctrl tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xinn ota vr tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xloadp mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xloadn ota mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* compensation, near 80 degrees
xcomp ota vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* follower and v2i resistor
* the native follower conducts at zero gate voltage, so its source is cut while en is low. the switch sits inside the loop and adds no error
xfollow dp ota source vss sky130_fd_pr__nfet_05v0_nvt w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xfollowsw source en vr vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 15.0 kOhm: 20 uA at vctrl 0.30 V, which the cascoded mirror copies into the vbn diode
xres vr vss vss sky130_fd_pr__res_high_po w=0.35 l=14.09

* control mirror, cascoded on both sides so that xdiode and xcopy see one drain voltage at any supply and control voltage
* wide for 0.1 V of follower headroom at ss, 1.62 V and vctrl 0.60 V
xdiode dmid dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
xdiodec dp ibv dmid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xcopy cmid dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
xcopyc dn ibv cmid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xvbndiode dn dn vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=4 nf=28 ad=3.4104 as=3.4104 pd=39.76 ps=39.76

* boost, four times the control current into four times the diode while boost is high
* xboost has xcopy's length, so that the four-to-one ratio holds over process: at 1 um against 2 um it
* carried more than four times, and vbn sat 16 to 20 mV high until the boost ended
* the boost current and its diode share a node of their own, bd, which a switch ties to dn while
* boost is high. at the end of boost the switch carries no more than the two branches' mismatch, and
* once it is open the charge that bmid sheds through xboostc as xboost turns off, and xboost's off
* current, stay on bd. with xboostc's drain on dn, vbn rose 2.5 mV when boost ended and still lay
* about 1 mV high when settle fell at ff, 1.62 V, 70 C and vctrl 0.10 V, and the macro settled
* 0.65% faster there
xboost bmid boostgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=48 ad=139.2 as=139.2 pd=987.84 ps=987.84
xboostc bd ibv bmid vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=74.24 as=74.24 pd=530.56 ps=530.56
xboostdiode bd bd vss vss sky130_fd_pr__nfet_01v8 w=47.04 l=4 nf=112 ad=13.6416 as=13.6416 pd=159.04 ps=159.04
xboostsw boostgate boostb dp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboostoff boostgate boost vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* while vbn slews, the part of the boost current that charges vbn flows through this switch. 4 and
* 8 um, half and all of the wide bypass's width: ready then comes within -0.01 to +0.02 us of where it
* came with the copy's drain on dn (startup_settled at vctrl 0.10 V at tt, ss_cold and four crossings)
xbdswn bd boost dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdswp bd boostb dn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbn filter, pole near 60 kHz with the tail gates, shorted while settle is high
* most of the capacitance is the tails' own gates, so that vbn slews and settles quickly through the bypass
xfilter dn vbn vss sky130_fd_pr__res_high_po w=0.35 l=250
* wide switches while boost is high: at 1.62 V and the top of the control range vbn lies near
* mid-supply, where both switches carry body effect: at 2 um they left vbn 12 mV behind dn while
* boost drove it, and the replica loop followed vbn late
xbypassn dn boost vbn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbypassp dn boostb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow switches through the hold, which carry only vbn's last settling: the nmos lays an eighth and
* the pmos half of the wide ones' channel charge on vbn when settle falls. through the wide ones vbn
* stepped 0.3 mV down at ff, 1.62 V, 70 C and 0.7 mV at sf, and with the boost's charge the clock ran
* up to 1.2% fast after ready. a 4 um pmos, because near mid-supply at 1.62 V the nmos hardly conducts: with 1 um, vbn lay
* 1.5 mV behind dn when settle fell at ss, 0 C, low R and C and vctrl 0.535 V. the charge that the
* wide ones lay on vbn at the end of boost drains through these during the hold
xholdn dn settle vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp dn settleb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfiltcap vbn vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* mirror start
* the mirror's gates hold about 6 pF, which the follower's current alone takes 0.4 us to pull a
* threshold below vdd at vctrl 0.10 V. once in each enable, while boost is high, xkick pulls dp
* down until xkicksense, an eighth of the diode, carries the 0.6 uA of kickbias. kickdone holds
* the end of the kick, because a kick that follows the sense rings with the loop
xkickref kickbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkickdiode kickbias kickbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkicksense kickdet dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xkickload kickdet kickbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickdetinvp kickdetb kickdet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickdetinvn kickdetb kickdet vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkickset kickdone kickdetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickclear kickdone enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkickcap kickdone vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkickinvp kickon kickdone vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickinvn kickon kickdone vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick dp kickon kickmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkickgate kickmid boost kicksrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkicksrc kicksrc kickbias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=51.9 ps=51.9

* disable
xoffbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffdiode dp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffota ota enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffdn dn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
