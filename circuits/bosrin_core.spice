.subckt bosrin_core outp outn vbp vbn d0 d1 d2 d3 d4 d5 vdd vss

* stage 4 crossed back into stage 1
xstage1 outn outp out1p out1n vbp vbn tail1 vdd vss bosrin_delay
xstage2 out1p out1n out2p out2n vbp vbn tail2 vdd vss bosrin_delay
xstage3 out2p out2n out3p out3n vbp vbn tail3 vdd vss bosrin_delay
xstage4 out3p out3n outp outn vbp vbn tail4 vdd vss bosrin_delay

xdac1 tail1 vbn d0 d1 d2 d3 d4 d5 vss bosrin_dac
xdac2 tail2 vbn d0 d1 d2 d3 d4 d5 vss bosrin_dac
xdac3 tail3 vbn d0 d1 d2 d3 d4 d5 vss bosrin_dac
xdac4 tail4 vbn d0 d1 d2 d3 d4 d5 vss bosrin_dac

.ends
