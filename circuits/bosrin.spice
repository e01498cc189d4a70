.subckt bosrin vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk ready

xbias en ready vbn vbp vswref ibv ibr settle boost settled vdd vss bosrin_bias
xv2i vctrl ibv en settle boost vbn vdd vss bosrin_v2i
xreplica vswref ibr vbn vbp rtail en boost settle vdd vss bosrin_replica
xrdac rtail vbn trim0 trim1 trim2 trim3 trim4 trim5 vss bosrin_replica_dac
xcore outp outn vbp vbn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss bosrin_core
xconv outp outn en settled clk ready vdd vss bosrin_conv

* estimated wire loads between the blocks, 300 to 500 um of met2
cwirevbn vbn vss 60f
cwirevbp vbp vss 40f
cwirevswref vswref vss 30f
cwireibv ibv vss 30f
cwireibr ibr vss 30f
cwiresettle settle vss 40f
cwireboost boost vss 40f
cwireoutp outp vss 20f
cwireoutn outn vss 20f

.ends
