.subckt capsw ib c1 c2 c1out c2out vpark p s c r cal er ef vdd vss

* integrating capacitors, c1 two units and c2 one
* 15.4 um squares near 0.48 pF put v1 at 0.43 V at 10 MHz
* a charge ratio set by unit count, so the mim corner moves both alike
xc1a c1 vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4
xc1b c1 vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4

* window edges
xerp er p vss vss vdd vdd erp sky130_fd_sc_hd__and2_1
xers er s vss vss vdd vdd ers sky130_fd_sc_hd__and2_1

* s1 latch: set by er in p, cleared by er in s or by r
* s1 and s2 each carry about 27 fF of drawn wire; nor3_1 pulled them up through three series
* pmos slowly enough that the 50% boundary moved from -0.20% at ss_cold to +0.26% at ff_hot,
* and the double-drive nor3_2 keeps that spread near 0.13% (see the note on the boundary shift)
xs1q ers r s1b vss vss vdd vdd s1 sky130_fd_sc_hd__nor3_2
xs1b erp s1 vss vss vdd vdd s1b sky130_fd_sc_hd__nor2_1

* s2 latch: set by er in s once s1 is open, cleared by ef or r
xset2 ers s1b vss vss vdd vdd set2 sky130_fd_sc_hd__and2_1
xs2q ef r s2b vss vss vdd vdd s2 sky130_fd_sc_hd__nor3_2
xs2b set2 s2 vss vss vdd vdd s2b sky130_fd_sc_hd__nor2_1

* dump: on whenever s1 and s2 are open, held off through the handover
xs0 s1 s2 ers vss vss vdd vdd s0 sky130_fd_sc_hd__nor3_1

* steering switches, the c1 side twice the c2 side so injected charge gives equal volts
xsw1a ib s1 c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsw2 ib s2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump switch at minimum width, its charge lands on c1 alone
xsw0 ib s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* resets: 1 pF to under 0.1 mV in the reset period needs under 10 kOhm
* they wait for the compare switches to open, since c falls as r rises and the preamp inputs would follow the discharge
xclear r park vss vss vdd vdd clear sky130_fd_sc_hd__and2_1
xrst1 c1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrst2 c2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* compare switches, on only in c
* the pair takes equal gate charge on both sides, which c2 would feel twice as much as c1
* outside c the inputs are held together at vpark, so the pair rests balanced at one common mode
* park, the nor of c and both switch gates, opens the short before the switches close and closes it
* after they open; the c2 gate comes one gate later than connect
xconnect c vss vss vdd vdd connect sky130_fd_sc_hd__buf_1
xpark c connect connect2 vss vss vdd vdd park sky130_fd_sc_hd__nor3_1
xswc1a c1 connect c1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswc1b c1 connect c1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswc2 c2 connect2 c2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* calibration: c2out stays off c2 and follows c1out, so both inputs sit on c1 at v1, the common
* mode of every compare whatever the data's width; the offset moves with the common mode
xconnect2 cal connect vss vss vdd vdd connect2 sky130_fd_sc_hd__and2b_1
xcalshort c1out cal c2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the short, two units on the c1 side and one on the c2 side, to the bias block's park level
* a single device would leave equal charge on both inputs as it opens, which c2 feels twice as much
* left floating, the parked inputs took the charge of the switch and reset gates, 0.15 to 0.27 V
* above v1 in calibration and 0.04 to 0.1 V in operation at ff_hot, and the preamp, still settling
* from that step at its latch clock, turned up to 3.2 mV from the threshold the search had set
xshort1a c1out park vpark vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort1b c1out park vpark vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort2 c2out park vpark vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* half-size replica of the branch node on c2
* ib carries six cascode drains and the sw0, sw1, sw2 drains; c2 gets three and half of those
* this holds the charge ratio because ib's charge is carried into c2 at the handover
xrep1 c2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep2 c2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep3 c2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrepn c2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
