.subckt capsw ib c1 c2 wunit lunit c1out c2out p s c r rb cb cal d er ef rw rl q qb opb onb resolved fireb connect1 vdd vss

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

* resets: 1 pF to under 0.1 mV before the next window needs under 10 kOhm
* the discharge runs from the fall of d after the flag compare, through the end of r and on in p
* until the pulse that opens c1, so it always has a whole low time
* s1 keeps the low time at the end of p, inside the c1 window, out of it, and arm the low time
* between the end of s2 and the role change to c; er covers both handovers, since at ff_hot er
* led d by 0.15 ns and the glitch between s1 and s2 took 80 mV from c1
* hand-written nor of five, the pull-down fast so the discharge ends before a window opens
xclearp1 clear1 arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearp2 clear2 er clear1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearp3 clear3 s1 clear2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearp4 clear4 d clear3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearp5 clear connect1 clear4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearn1 clear arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearn2 clear er vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearn3 clear s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearn4 clear d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclearn5 clear connect1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst1 c1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrst2 c2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* calibration join, with an off twin so c1 carries two of its junctions
xcal c1 cal c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcaldummy c1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* compare switches
* the pair takes equal gate charge on both sides, which c2 would feel twice as much as c1
* outside c and r the inputs are shorted and float at about v1, so the pair rests balanced
* c2 joins its input in c only, c1 in c and through the whole of r; park opens before either
* switch closes
* in r the short closes once the flag decision is taken, with c1 still holding c1out, and c1
* lets go only as d falls after the firing, when the preamp has settled; let go of while it still
* recovered from the flag compare's overdrive, the floating inputs followed its tail node down to
* about 30 mV and took 0.3% of threshold from c1 and c2 at the next compare
xcinv c vss vss vdd vdd cb sky130_fd_sc_hd__inv_1
xconnect cb vss vss vdd vdd connect2 sky130_fd_sc_hd__inv_1
xfired d fireb r vss vss vdd vdd unfired sky130_fd_sc_hd__o21ai_1
xconnect1 cb unfired vss vss vdd vdd connect1 sky130_fd_sc_hd__nand2_1
xpark c connect2 go vss vss vdd vdd park sky130_fd_sc_hd__nor3_1
xswc1a c1 connect1 c1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswc1b c1 connect1 c1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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

* low-time window: armed while s2 is set, opened as the ef that ends s2 opens it, closed by the next er
* arm is a dynamic node, set only with er low and cleared by every er
* the window takes s2b, which falls before s2 rises, so it cannot open as s begins
xarmp1 armfeed er vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarmp2 arm s2b armfeed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarmn arm er vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* held low through the discharge, whose rise otherwise lifted it to 0.63 V at ff_hot, half opened
* the idle window and took up to 9% of the low-time unit's charge from the slice in c
xarmclear arm clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xraill1 rl arm lmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xraill2 lmid s2b lunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag compare in r: the unit that the held decision picks joins the c2 input while c1 holds the other
* a 1 has a width over half the period and a 0 a low time over half, so only the other unit can
* fall short of v1
* go waits for the c2 switch to open and ends as the latch resolves; the device beside c2out
* is off outside r
xresolved opb onb vss vss vdd vdd resolved sky130_fd_sc_hd__nand2_1
xgo rb connect2 resolved vss vss vdd vdd go sky130_fd_sc_hd__nor3_1
xcmpw1 wunit qb wsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpw2 wsel go c2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpl1 lunit q lsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmpl2 lsel go c2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag resets with c1 and c2
xrstw wunit clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstl lunit clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
