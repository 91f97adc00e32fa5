.subckt slice vbp vbpc vbpt p s c r cal d er ef rw rl trimp trimn cmp fw fl vdd vss

xbranch vbp vbpc ib vdd branch
xcapsw ib c1 c2 wunit lunit c1out c2out p s c r rb cb cal d er ef rw rl cmp cmpb opb onb resolved fireb connect1 vdd vss capsw

* c2 on the positive input, so a long pulse reads 1
xpreamp c2out c1out outp outn vbpt trimp trimn vdd vss preamp

* flag compare timing in r
xrinv r vss vss vdd vdd rb sky130_fd_sc_hd__inv_1
xtimer r rb d vbpt fireb vdd vss flagtimer

* the preamp outputs are held together once a decision is taken, in c and again in r, so the
* preamp enters the flag compare and leaves r balanced; from the saturation of the main compare
* they recovered far too slowly for a 30 mV flag input
xeq1 outp connect1 eqmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeq2 eqmid resolved outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clock: fires at the rising edge of the compare period and holds its decision to the
* end of c, so the equaliser spans the change to r; then fires once in r with the timer and
* holds the flag decision until r ends
xcompare d resolved c vss vss vdd vdd compareb sky130_fd_sc_hd__o21ai_1
xclock compareb fireb vss vss vdd vdd clk sky130_fd_sc_hd__nand2_1
xlatch outp outn clk cb r rb cmp cmpb fw fl opb onb vdd vss strongarm
.ends
