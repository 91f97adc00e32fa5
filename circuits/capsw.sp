.subckt capsw ib c1 c2 wunit lunit c1out c2out p s c r cal d er ef rw rl sa sc se done held q qb vdd vss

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
* they wait for the flag compares and for the compare switches to open, since c falls as r rises
* and the preamp inputs would follow the discharge
* the discharge runs on in p until the pulse that opens c1, so a short r after a long pulse
* still leaves c1 at 0 V; d rises well ahead of the er that closes s1, and s1b keeps the
* low time at the end of p, inside the c1 window, out of it
xearly d p s1b vss vss vdd vdd early sky130_fd_sc_hd__and3b_1
xclear r ready done early vss vss vdd vdd clear sky130_fd_sc_hd__a31o_1
xrst1 c1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrst2 c2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* calibration join, with an off twin so c1 carries two of its junctions
xcal c1 cal c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcaldummy c1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* held is r until done first rises in it, so each r makes one flag compare
* an r that outlasts the next ef would otherwise join the discharged c1 to the preamp inputs for a
* second compare and leave them parked near 0 V, which moved the next threshold by 0.13% of the period
xrinv r vss vss vdd vdd rb sky130_fd_sc_hd__inv_1
xspentb r done spent vss vss vdd vdd spentb sky130_fd_sc_hd__a21oi_1
xspent spentb rb vss vss vdd vdd spent sky130_fd_sc_hd__nor2_1
xheld rb spent vss vss vdd vdd held sky130_fd_sc_hd__nor2_1

* compare switches, on only in c
* the pair takes equal gate charge on both sides, which c2 would feel twice as much as c1
* outside c the inputs are shorted and float at about the last compare level, so the pair rests balanced
* park, the nor of c and its buffered copy, opens the short before the switches close and closes it after they open
* c1 also joins its input through the flag compare in r, c2 only in c
xraw held sa c vss vss vdd vdd raw sky130_fd_sc_hd__a21o_1
xconnect raw vss vss vdd vdd connect sky130_fd_sc_hd__buf_1
xready raw connect vss vss vdd vdd ready sky130_fd_sc_hd__nor2_1
* the short also closes at the end of the flag compares with c1 still on its input, so both inputs
* leave r at v1; parked from the flag compare's imbalance, the floating pair settled near 0.1 V
* and took 0.4% of threshold from c1 and c2 at the next compare
xpark r se ready vss vss vdd vdd park sky130_fd_sc_hd__a21o_1
xconnect2 connect c vss vss vdd vdd connect2 sky130_fd_sc_hd__and2_1
xswc1a c1 connect c1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswc1b c1 connect c1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswc2 c2 connect2 c2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the short, two units on the c1 side and one on the c2 side of a middle node
* a single device would leave equal charge on both inputs as it opens, which c2 feels twice as much
xshort1a c1out park middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort1b c1out park middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort2 c2out park middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* half-size replica of the branch node on c2
* ib carries six cascode drains and the sw0, sw1, sw2 drains; c2 gets three and half of those
* this holds the charge ratio because ib's charge is carried into c2 at the handover
xrep1 c2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep2 c2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep3 c2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrepn c2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* flag units, the same squares as c1 and c2
* twice the branch current into one unit gives 4 v1 w/t, so each flag sits at v1, the calibrated common mode
xcw wunit vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4
xcl lunit vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4

* pulse window: w takes rw while s2 is set
xrailw rw s2 wunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low-time window: armed once s2 is set, opened as the ef that ends s2 opens it, closed by the next er
* lwin takes s2b, not s2: armb falls as s2 rises, and a gate reading s2 could see both low for a
* moment, a glitch that at ff_hot dumped the idle rail's charge into lunit as s2 was set (0.16 V)
xarm er armb vss vss vdd vdd arm sky130_fd_sc_hd__nor2_1
xarmb s2 arm vss vss vdd vdd armb sky130_fd_sc_hd__nor2_1
xlwin arm s2b vss vss vdd vdd lwin sky130_fd_sc_hd__and2_1
xraill rl lwin lunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag compare in r: one of the two units onto the c2 input while c1 holds the other
* the held decision picks it, because a 1 has a width over half the period and a 0 a low time
* over half, so only the other unit can fall short of v1
* the shared phase line sits on the unit side, so a slice's c2 input meets only its own units
xcmpw1 wunit sc wmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpw2 wmid qb wsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpw3 wsel held c2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpl1 lunit sc lmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpl2 lmid q lsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpl3 lsel held c2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag resets with c1 and c2
xrstw wunit clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstl lunit clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
