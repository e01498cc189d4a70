.subckt bosrin_delay inp inn outp outn vbp vbn tail vdd vss

* pair, 16/0.5 from model/sizing.py: a stage gain of 2.1 at the top of the tuning range and
* little gate charge beside the node, so that the frequency follows the tail current
xpair1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpair2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* triode loads, low-Vt, 3.6/0.5: vbp near 0.2 V at 48 MHz, ss_cold, and 0.1 V of triode margin at 16 MHz, ff_hot
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78

* main tail, 68 units of 0.42/4 as fingers (model/sizing.py: noise and its spread against headroom)
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=4 nf=68 ad=8.28 as=8.28 pd=96.56 ps=96.56

* timing capacitance, centred at 33.0 MHz at tt, code 32, vctrl 0.30 V
* a quarter mim and three quarters nmos gate, which narrows the spread between ss_cold
* and ff_hot so that 0.10 V reaches 16 MHz at ff_hot and 0.60 V 48 MHz at ss_cold
* mim in two opposed halves so that both outputs see one bottom plate
xcapa outp outn sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcapb outn outp sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
* nmos gates in inversion, which do not follow the mim corner
xgatep vss outp vss vss sky130_fd_pr__nfet_01v8 w=13.1 l=8 ad=3.799 as=3.799 pd=26.78 ps=26.78
xgaten vss outn vss vss sky130_fd_pr__nfet_01v8 w=13.1 l=8 ad=3.799 as=3.799 pd=26.78 ps=26.78

.ends
