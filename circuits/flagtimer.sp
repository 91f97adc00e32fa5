.subckt flagtimer r rb d vbpt fireb vdd vss

* one ramp from the start of r to the flag compare's firing
* a copy of the preamp tail bias charges the detector's gate, so the delay follows the current
* that the preamp settles with, and stays near 8 ns at every corner
xsource feed vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart ramp rb feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold ramp rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector on a precharged node, so no path conducts through while the ramp crosses
* w 1.5, l 1.5 is most of the ramp's capacitance
* the firing also waits for d, so once the ramp is done it comes with the next rising edge and
* shares that edge's time steps; r lasts at least the 36 ns of an 80% pulse followed by a 20%
* one, so d is high at some point after the ramp in every r
xdetect fireb ramp gate vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgate gate d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xprecharge fireb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* once fireb starts to fall the ramp is pulled up, which keeps the crossing short
* l 0.5 so the hold device wins when r ends
xsnap ramp fireb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
