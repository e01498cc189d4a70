.subckt bosrin_delay inp inn outp outn vbp vbn tail vdd vss

* pair, 8/1 from model/sizing.py: 0.16 V overdrive at balance still steers all of the tail with 0.35 V
xpair1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* triode loads, low-Vt so that vbp stays above 0.2 V at 48 MHz, ss_cold
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=LOADW l=0.5 ad=LOADAD as=LOADAD pd=LOADPD ps=LOADPD
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=LOADW l=0.5 ad=LOADAD as=LOADAD pd=LOADPD ps=LOADPD

* main tail, 68 units of 0.42/4 drawn as fingers (model/sizing.py: largest overdrive within headroom)
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=4 nf=68 ad=8.28 as=8.28 pd=96.56 ps=96.56

* timing capacitance, half MIM in two opposed halves, half NMOS gate that does not follow the MIM corner
xcapa outp outn sky130_fd_pr__cap_mim_m3_1 w=MIMW l=MIMW
xcapb outn outp sky130_fd_pr__cap_mim_m3_1 w=MIMW l=MIMW
xgatep vss outp vss vss sky130_fd_pr__nfet_01v8 w=GATEW l=8 ad=GATEAD as=GATEAD pd=GATEPD ps=GATEPD
xgaten vss outn vss vss sky130_fd_pr__nfet_01v8 w=GATEW l=8 ad=GATEAD as=GATEAD pd=GATEPD ps=GATEPD

.ends
