.subckt bosrin_bias en vswref ibv ibr settle vdd vss

* enable
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference, 5 uA at 0.14 V overdrive
xref follow nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow pbias follow nref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xr1 nref vss vss sky130_fd_pr__res_high_po w=0.35 l=139
* follow must carry more capacitance than nref, or the mirror path rings
xcomp vss follow vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xcopy follow pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64

* start-up
* the pull-up is a long standard pfet so that its static current stays near 1 uA
xkickup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkickdn kick nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkick pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68

* disable
* standard pfets here, since low-vt ones leak near 0.1 uA each at ff_hot
xoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofff follow enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsw vswref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
xibv ibv nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xibr ibr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28

* swing, 10 uA into 35 kOhm
xrsw vdd swing vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xcas swing follow sink vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink sink nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* swing filter
xcswing swing vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrfilt swing vswref vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfilt vswref vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* settle boost, 8 x the swing branch
* the boost sink and cascode are switched at their gates, so that their charge goes to vss and not into the reference when settle falls
xrb1 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xrb2 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xrb3 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xrb4 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xrb5 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xrb6 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xrb7 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xrb8 vdd boost vss sky130_fd_pr__res_high_po w=0.35 l=36.4
xbcas boost fboost bsink vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbsink bsink nboost vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xbgate nref hold nboost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
xbidle nboost release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcgate follow idle fboost vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.68 ps=1.68
xcidle fboost release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* boost sits at vdd while idle, so this pass device is long to keep its leakage off vswref
xbpass boost idle swing vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfpass swing idle vswref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half-size dummy takes back the charge of xfpass
xfdummy vswref hold vswref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* settle timer, 0.6 uA into 0.9 pF
* the ramp is held low until start-up has finished, or a slow supply ramp ends settle before the bias is up
xtimer ramp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtcap ramp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xtreset ramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthold ramp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply ramp hold
* while vdd still rises faster than about 0.04 V/us, 2 pF pushes its current into a diode whose
* 8 times copy outpulls the timer, so settle and its boosts last until the ramp has ended
xrcap vdd rising sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrdiode rising rising vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrhold ramp rising vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold and logic
xs1p count ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xs1n count ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xs2p countb count vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n countb count vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p counting countb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n counting countb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4p settleb counting vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4q settleb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n settleb counting stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4m stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p settle settleb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5n settle settleb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost sequencing, pass devices open before the boost gates are grounded
xs6p idle settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6n idle settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7p hold idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slow fall on hold spreads the charge of xbgate over many ns
xs7n hold idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68
xs8p release hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8n release hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
