.subckt bosrin_replica vswref ibr vbn vbp tail en vdd vss

* replica half-cell, devices as in bosrin_delay
xload rl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xpair rl vdd tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=4 nf=68 ad=8.28 as=8.28 pd=96.56 ps=96.56

* amplifier biases from the 10 uA at ibr
xibr ibr ibr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink pbias ibr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode gate: a diode at 16 times the cascodes' density puts the fold nodes 3 overdrives below vdd
xcsink pcas ibr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, 5 uA tail; rl on the side of the mirror diode so that vbp rises with rl
xatail atail ibr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinref folda vswref atail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinrl foldb rl atail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folded cascode, 5 uA sources wide enough to stay saturated at ss_cold, 2.5 uA branches
xsrca folda pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrcb foldb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasa vbp pcas folda vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasb mirror pcas foldb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* simple nmos mirror, so that vbp reaches down to one saturation voltage
xmirrora vbp mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirrorb mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole at vbp, 2.5 pF for 74 degrees at vctrl 0.10 V, ss_cold, where the loop is fastest
* it goes to vdd so that the loads follow supply steps
xcomp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* loads off while disabled
xoff vbp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
