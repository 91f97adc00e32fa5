.subckt flagbranch vbp vbpc d rw rl vdd vss

* twelve units, twice the slice branch, shared by the two rails
* the units are the slice branch's own, so the 2:1 current comes from their count
xu1 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu2 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu3 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu4 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu5 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu6 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu7 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu8 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu9 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu10 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu11 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xu12 u vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* steering cascodes, rw while d is high and rl while it is low
* u stays put across a handover, because whichever cascode conducts holds it at vcas plus its vsg,
* so no node carries charge from one rail into the other
* 3/0.25 puts u within 15 mV of the slice branch's unit drain at tt, with a twelfth of the gate
* area of a cascode at the units' own density, which keeps the gate kicks small
xcw rw gw u vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcl rl gl u vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* local cascode bias
* every handover pulls one cascode gate from vdd down to vcas, about 8 fC
* the long nmos and the decoupling gate spread that over about 50 ns, so vbpc under the slice
* branches stays still
xfilter vcas vdd vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecouple vdd vcas vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate drivers between vdd and vcas
xdb d vss vss vdd vdd db sky130_fd_sc_hd__inv_1
xgwp gw d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgwn gw d vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xglp gl db vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgln gl db vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamps: a unit far past v1 is far from its threshold anyway, but a rail that ran on up would take
* its cascode out of saturation and drop u, whose charge the next rail would then take
* each lvt device shares the cascode bias, so it conducts well below the cascode's own limit
* the clamp gates sit on vcas to keep the rails' swing off vbpc and the slice branches
xclampw rw vcas vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampl rl vcas vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* d delayed by four slow inverters, about 3 ns at tt
xdly1p dly1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly1n dly1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly2p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly2n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly3p dly3 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly3n dly3 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly4p dd dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly4n dd dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail dumps, so each rail starts its window from 0 V
* off at once when their window can open and on again only after the slice switch has opened
* rw is free from the rising edge of d to 3 ns after its fall, rl from the falling edge to 3 ns after the rise
xdumpwg d dd vss vss vdd vdd dumpw sky130_fd_sc_hd__nor2_1
xdumplg d dd vss vss vdd vdd dumpl sky130_fd_sc_hd__and2_1
xdumpw rw dumpw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpl rl dumpl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
