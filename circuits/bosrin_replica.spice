.subckt bosrin_replica vswref ibr vbn vbp tail en boost settle vdd vss

* half-scale replica half-cell, half as many of the ring's own unit devices
* two loads in series with their gates tied: twice the ring load's resistance at half its current
* both sit in one well at their middle node. with the well at vdd the stack needs 10 to 20 mV more
* gate drive than one ring load at twice the current, from the short-channel effects of 0.5 um, and
* the ring ran 3.5% fast at tt. with the well at the middle node the two agree within 3 mV below 70 uA
xloadtop loadmid vbpr vdd loadmid sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xloadbottom rl vbpr loadmid loadmid sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xpair rl vdd tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=14.28 l=4 nf=34 ad=4.1412 as=4.1412 pd=48.28 ps=48.28

* settle and boost inverters
xstinvp settleb settle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstinvn settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbsinvp boostb boost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsinvn boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the amplifier's tail and the tail's share of the fold sources are copies of the ring's tail units
* at vbn, so that its transconductance follows the ring's current: the replica's gain from vbpr to
* rl falls several times over from the bottom of the control range to the top, and with a fixed
* 5 uA the loop's bandwidth fell with it, so that at 1.62 V with low R and C the loop had not
* settled vbp when settle fell. the branches, the cascode gate and the boost stay on the 10 uA at ibr
xibr ibr ibr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3.5 tail units, half the amplifier's tail, into a diode that each fold source copies once
xsink pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=4 ad=0.4263 as=0.4263 pd=4.88 ps=4.88
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a quarter of ibr, 2.5 uA at tt, into a diode that each branch source copies at half
xfsink pfix ibr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdiode pfix pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode gate: a diode at 30 times the cascodes' density at tt puts the fold nodes about 3 overdrives
* below vdd. 0.54 rather than 0.5 um wide, which lifts the fold nodes about 10 mV, so that the output
* cascode keeps 0.1 V at the 16 MHz crossing at ff_hot
xcsink pcas ibr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.54 l=2 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* boost, eleven units of 5 uA tail, fold source and cascode from ibr while vbp slews, each unit
* sized for a 5 uA tail, so that no device is pushed far past its current density. scaling the
* bias alone took the fold nodes below the input pair's drain limit, and the boosted loop ran at a
* third of its intended gain. the boost devices are switched at their own bias diodes' gates and
* sit off otherwise. they reach the fold nodes through
* switches, because their junctions and channels there cost the loop 12 to 34 degrees of margin
* at ss_cold and vctrl 0.10 V
xatailboost atail ibrboost vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=3.19 as=3.19 pd=28.38 ps=28.38
xsinkboost pboost ibrboost vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 nf=11 ad=3.19 as=3.19 pd=28.38 ps=28.38
xpdiodeboost pboost pboost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=11 ad=6.38 as=6.38 pd=56.58 ps=56.58
xsrcboosta foldboosta pboost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=11 ad=12.76 as=12.76 pd=102.38 ps=102.38
xsrcboostb foldboostb pboost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=11 ad=12.76 as=12.76 pd=102.38 ps=102.38
xcsinkboost pcasboost ibrboost vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 nf=11 ad=3.19 as=3.19 pd=28.38 ps=28.38
xcdiodeboost pcasboost pcasboost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2 nf=11 ad=1.595 as=1.595 pd=21.9 ps=21.9
xcasboosta vbpr pcasboost foldboosta vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 nf=11 ad=6.38 as=6.38 pd=56.58 ps=56.58
xcasboostb mirror pcasboost foldboostb vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 nf=11 ad=6.38 as=6.38 pd=56.58 ps=56.58
xfoldswa folda boostb foldboosta vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoldswb foldb boostb foldboostb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboostpass ibr boost ibrboost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostoff ibrboost boostb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpboostoff pboost boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcasboostoff pcasboost boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair; rl on the side of the mirror diode so that vbpr rises with rl
* tail of seven of the ring's tail units at vbn: 5 uA at tt and vctrl 0.30 V, a third of it at 0.10 V
* and twice it at 0.60 V
xatail atail vbn vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=4 nf=7 ad=0.8526 as=0.8526 pd=9.94 ps=9.94
xinref folda vswref atail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinrl foldb rl atail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folded cascode. each fold source is half the amplifier's tail at vbn, the input device's share,
* beside a branch source of 1.25 uA at tt from ibr, so that the branches and the mirror carry a
* fixed current at every control voltage. a mirror current that grows with the tail pushes the
* mirror's output device deep into triode at the top of the range, where vbpr nears 0.1 V, and bends
* the tuning line. branch sources of 4/4 rather than 2/2, so that their mismatch moves the swing
* half as much
xsrca folda pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrcb foldb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrancha folda pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbranchb foldb pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasa vbpr pcas folda vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasb mirror pcas foldb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide-swing cascoded mirror at the fixed branch current. the cascodes hold both mirror devices'
* drains near 0.27 V, so that the output copies the diode's current while vbpr stands well above
* the diode's gate at the bottom of the range: uncascoded, rl settles up to 7 mV above vswref there,
* which lifts the sweep at ff, 1.98 V, 0 C above 16 MHz. near the floor of vbpr at the top both output
* devices enter triode together. 16/1 mirror devices, which in triode pull vbpr down to its floor
* about twice as strongly as 8/2 ones of the same gate area, so that vbp reaches its level before
* settle falls at 1.62 V with low R and C and vctrl 0.57 V; 16/0.5 cascodes, short for a small
* drain capacitance at vbpr
xmirrora mira mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcasa vbpr vcn mira vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirrorb mirb mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcasb mirror vcn mirb vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode gate: 1.25 uA at tt into a diode at 128 times the mirror's density, about 0.32 V above
* the mirror's gate
xvcnsrc vcn pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dominant pole at vbpr, to vdd so that the loads follow supply steps
xcomp vbpr vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* vbp low-pass outside the loop, 1.6 MOhm into 3.1 pF of low-vt pmos gate to vdd, pole near 30 kHz
* the capacitor is small, so that the loop stays quick while the bypass ties vbp to vbpr. the path then
* puts about -129 dBc/Hz on the ring at 1 MHz, most of it the resistor's own noise
xfilter vbpr vbp vss sky130_fd_pr__res_high_po w=0.35 l=1600
xfiltcap vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=8 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22

* filter bypass while settle is high and for 0.24 to 0.50 us after it falls, longest with high R and C
* near the top of the control range vbpr approaches its floor slowly once boost has ended: opened
* with settle, the bypass left vbp 7 to 12 mV above its level at 1.62 V with low R and C and vctrl
* 0.57 V. settle's fall starts a ramp on sdel from vdd, the 1.25 uA at tt of a copy of xvcn into
* 0.4 pF, and both switches open as it crosses the first inverter's threshold
xdlyset sdel settleb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlysw sdel settleb dlymid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlysrc dlymid vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlycap sdel vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* sdel held at vdd while disabled, when the copy carries nothing
xdlypark sdel en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyinvp sdelb sdel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyinvn sdelb sdel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlyinv2p sdeln sdelb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyinv2n sdeln sdelb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small switches, because their channel charge lands on 3 pF when they open. the low-vt nmos
* conducts over the whole range of vbp
xbypassn vbpr sdeln vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypassp vbpr sdelb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads off while disabled
* standard pfets, because a low-vt one leaks about 0.15 uA at ff_hot, 45 mV across the filter resistor
xoff vbpr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffring vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the loads' shared well, held at vdd
xoffwell loadmid en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
