.subckt bosrin_replica_dac tail vbn d0 d1 d2 d3 d4 d5 vss

* half-scale copy of bosrin_dac, 0.5 to 16 units of the same 0.42/4 finger and 0.5 um of switch a unit
* the half unit is two fingers in series with their gates tied, one 0.42/8 at half the current
xseg0a seg0 vbn mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseg0b mid0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw0 tail d0 seg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseg1 seg1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1 tail d1 seg1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseg2 seg2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsw2 tail d2 seg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg3 seg3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xsw3 tail d3 seg3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseg4 seg4 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xsw4 tail d4 seg4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xseg5 seg5 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=4 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72
xsw5 tail d5 seg5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

.ends
