.subckt bias ibias vbp vbpc vbpt vbn vpark vdd vss

* reference diode, 5 uA bench current
* 0.31 uA/um at l 4 keeps the copies flat against vds: vgs 0.64 (gmid_nfet tt)
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos copies, one per pmos leg
xncopy vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbpt vbpt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* branch reference, seven units of the branch's six
* unit 1.5/2 at 0.48 uA/um: vsg 1.15, gm/id 10.5 (gmid_pfet tt), long l for matching
* the cascoded leg ties the mirror gate at the cascode drain, so the unit sees the branch's vsd
xpu1 xu1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpu2 xu2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpu3 xu3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpu4 xu4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpu5 xu5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpu6 xu6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpu7 xu7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc1 vbp vbpc xu1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc2 vbp vbpc xu2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc3 vbp vbpc xu3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc4 vbp vbpc xu4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc5 vbp vbpc xu5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc6 vbp vbpc xu6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc7 vbp vbpc xu7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascode gate, 2.5 uA/um at l 2 puts it 0.23 V below the units' vsg
* so the unit keeps about 0.38 V of vsd at every corner
xpbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamp tail gate, 5 uA diode, tails are two of these
xpbpt vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dac bias, its own 5 uA diode so ibias stays a plain input
xpbn vbn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* park level of the comparator inputs between compares, a 5 uA diode near v1
* lvt w 16 puts it at 0.48, 0.52 and 0.43 V at tt, ss_cold and ff_hot, where the ratio bench's v1
* is 0.44, 0.38 and 0.50 V; its gate holds the parked inputs of all four slices against switch charge
xpbk vpark vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbk vpark vpark vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
