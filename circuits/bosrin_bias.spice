.subckt bosrin_bias en ready vbn vbp vswref ibv ibr settle boost settled vdd vss

* enable
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference
* xref runs near weak inversion, so that the swing falls about 0.15%/K (0.366 to 0.328 V from 0 to 70 C at tt) and cancels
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
* two low-vt devices in series, whose current spreads less over the corners than one standard device's
xkickup1 kickmid enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkickup2 kick enb kickmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkickdn kick nref vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
xkickoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
xkick pbias kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68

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

* slope detector on vbp, read while en is high and ready is low
* a low-vt follower copies vbp onto xslope, so that the detector's own excursions never load vbp.
* xslope carries the slew into the biased diode at slope, whose copies flag a fall of more than
* 0.25 uA (0.33 V/us over 0.75 pF) or a rise of more than 0.15 uA. the follower's bias stays below the
* diode's, so that a rise never turns the diode off, and both nodes start from a rail at enable
xdetp1 detectmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetp2 detect ready detectmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetn1 detect enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdetn2 detect ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfollowsrc vbpcopy pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowpark vbpcopy en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbpfollow vss vbp vbpcopy vbpcopy sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope vbpcopy slope sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xslopepark slope enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4/2 devices, so that the copies match within about 8% against thresholds of 30 to 50%
xslopediode slope slope vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslopebias slope nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfallcopy fall slope vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfallsink fall nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrisecopy rise slope vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrisesink rise nref vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=6.78 ps=6.78

* running: enabled, and the reference out of its start-up
xrunp1 runmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunp2 run kick runmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunn1 run enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrunn2 run kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loads on: vbp at least one low-vt threshold below vdd
xstartp started vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartn started nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails on: four of the ring's tail units at vbn carry more than about 0.4 uA, which they do
* within a few tens of mV of vbn's lowest settled level (ff_hot, vctrl 0.10 V)
xtailsense1 tailsense vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailsense2 tailsense vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailsense3 tailsense vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailsense4 tailsense vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailref tailsense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailinvp tailson tailsense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailinvn tailson tailsense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* criterion: loads on and vbp still, or the detector parked
xrinvp riseb rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinvn riseb rise vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmovp1 still detect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmovp2 stillmid fall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmovp3 still riseb stillmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmovn1 still detect movestack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmovn2 movestack fall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmovn3 movestack riseb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritp1 critb started vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritp2 critb still vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritp3 critb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritp4 critb tailson vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritn1 critb started critstack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritn2 critstack1 still critstack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritn3 critstack2 run critstack3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcritn4 critstack3 tailson vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinvp crit critb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinvn crit critb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dwell, the criterion held for about 50 ns before boost ends on it
xdwellsrc dwellsrc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdwellsw dwell critb dwellsrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdwellcap dwell vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdwellclr dwell critb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdwellhold dwell kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p dwellb dwell vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n dwellb dwell vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* boost timer, a time-out of about 3 us that the dwell cuts short
* each threshold is an nfet against a weak pull-up, near one vgs of the reference, so that every
* delay follows R1 times its capacitor and not the supply
xbtimer bramp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbtcap bramp vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xbtend bramp dwellb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbtreset bramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbthold bramp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold timer, running from the end of boost
* the bypasses hold the filtered nodes on the unboosted loops for about four of their time constants
xtimer tsrc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtimersw ramp boost tsrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low-vt pmos gate capacitance, in inversion over the whole ramp, which does not follow the mim corner
xtcap vdd ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtreset ramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cleared while boost is high, so that a boost that rose late on a supply ramp starts a whole hold
xtboost ramp boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthold ramp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply ramp detector
* vdd rising faster than about 0.05 V/us lifts the current of the biased diode at rsense past the
* threshold of xrref. the standing bias keeps the diode quick, so that the flag clears within about
* 0.3 us of the end of a 20 us ramp and 0.5 us of a 5 us one
* the copy runs 25% below xrref at rest. with 1/1 mirrors and 4/2 and 5/2 sources that margin was
* under one sigma, and 8 of 30 mismatch samples at tt raised settle again for good after ready;
* four times the area at the same w/l gives about 5% sigma, and l = 4 less channel-length modulation
xrcap vdd rsense sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrsbias rsense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdiode rsense rsense vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcopy rquiet rsense vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref rquiet pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrinv2p rising rquiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinv2n rising rquiet vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* settle threshold and logic, settle high while the hold runs or vdd rises
xs1p count ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n count ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2p countb count vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n countb count vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p counting countb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n counting countb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4p1 settleb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p2 settlemid counting vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4p3 settleb rising settlemid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n1 settleb en stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n2 stack counting vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n3 stack rising vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p settle settleb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5n settle settleb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6p sidle settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6n sidle settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7p shold sidle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7n shold sidle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

* settled: settle over, and the criterion met
xsdp1 settledp1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdp2 settledp2 settle settledp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdp3 settled critb settledp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdn1 settled enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdn2 settled settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdn3 settled critb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
