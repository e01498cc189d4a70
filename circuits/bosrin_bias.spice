.subckt bosrin_bias en vbn vbp vswref ibv ibr settle boost settled vdd vss

* enable
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference
* xref runs near weak inversion, so nref and the swing fall about 0.15%/K (0.366 to 0.328 V from 0 to 70 C at tt) and cancel
* the ring's own drift over temperature. 72 um (0.17%/K) left the ring 2% fast at 70 C at ff, fs and sf, 24 um 1.5% fast at 0 C
xref rdrain nref vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
* xrcas and xcas hold xref and xsink at one drain voltage
xrcas follow follow rdrain vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow pcas follow nref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xr1 nref vss vss sky130_fd_pr__res_high_po w=0.35 l=117.5
* follow must carry more capacitance than nref, or the mirror path rings
xcomp vss follow vss vss sky130_fd_pr__nfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascoded mirror
* the drop on xrbias biases both cascodes, so that xdiode and xcopy see one drain voltage at any supply
xdiode dmid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xdcas pbias pcas dmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrbias pbias pcas vss sky130_fd_pr__res_high_po w=0.35 l=43
xcopy cmid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xccas follow pcas cmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* start-up
* xkickdn must outpull xkickup at the lowest reference current (ff, high R, 70 C, 1.98 V)
xkickup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkickdn kick nref vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
xkickoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkick pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68

* disable
xoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofff follow enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsw vswref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* xibv and xsink are twice xref, 10 uA at tt
xibv ibv nref vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56
xibr ibr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28

* swing
xrsw vdd swing vss sky130_fd_pr__res_high_po w=0.35 l=33.6
* xrsupply raises the swing about 2.4% from 1.62 to 1.98 V, which cancels most of the rise of the ring's tail current with supply at 0 C
xrsupply swing supplyfoot vss sky130_fd_pr__res_high_po w=0.35 l=1650
xsupplysw supplyfoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas swing follow sink vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink sink nref vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56

* swing filter, pole near 75 kHz
xcswing swing vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrfilt swing vswref vss sky130_fd_pr__res_high_po w=0.35 l=470
xcfilt vswref vdd sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* filter bypass while settle is high
xfpass swing sidle vswref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfdummy vswref shold vswref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timers
* each threshold is an nfet against a weak pull-up, near one vgs of the reference, so that both delays follow
* R1 times the timer capacitors and not the supply. boost ends at about three quarters of settle, which
* leaves the filters time to follow their own unboosted branches before their resistors switch in.
* the vbp slew ends only after vbn is up, and the ring tails leave triode then and give their channel
* charge to vbn: boost must outlast that slew, which ends near 1.1 us at ss with low R and C. 19.5 um ended
* boost at 0.99 us there and left vbn 10 mV high when settle fell (start-up 10 us); 21.8 um ends it at 1.11 us
xtimer ramp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtcap ramp vss sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8
xtreset ramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthold ramp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtimer bramp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtcap bramp vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xbtreset bramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbthold bramp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply ramp hold
* while vdd still rises faster than about 0.04 V/us, 2 pF pushes its current into a diode whose
* 8 times copy outpulls the settle timer, so settle lasts until the ramp has ended. boost is not held:
* it ends during a slow ramp, and the unboosted branches follow the rest of the ramp with the filters
* still shorted. a boost held to the ramp's end switched off 1.85 us after it at ff_hot, and its
* switching step on vbn (3 mV) moved the clock 1% past 2 us
xrcap vdd rising sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrdiode rising rising vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrhold ramp rising vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* settle threshold and logic
xs1p count ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n count ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
xs6p sidle settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6n sidle settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7p shold sidle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7n shold sidle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* settled, high once settle has ended
xsdp1 sdmid settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdp2 settled enb sdmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdn1 settled settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdn2 settled enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost threshold and logic
xb1p bcount bramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n bcount bramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2p bcountb bcount vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n bcountb bcount vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3p bcounting bcountb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n bcounting bcountb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4p boostb bcounting vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4q boostb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n boostb bcounting bstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4m bstack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5p boost boostb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5n boost boostb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
