.subckt slice vbp vbpc vbpt p s c r cal d er ef rw rl sa sc sf eq se done trimp trimn cmp fw fl vdd vss

xbranch vbp vbpc ib vdd branch
xcapsw ib c1 c2 wunit lunit c1out c2out p s c r cal d er ef rw rl sa sc se done held cmp cmpb vdd vss capsw

* c2 on the positive input, so a long pulse reads 1
xpreamp c2out c1out outp outn vbpt trimp trimn vdd vss preamp

* output equaliser for the flag compares in r, two devices so the shared line alone never closes it
xeq1 outp r eqmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeq2 eqmid eq outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clock: fires at the rising edge of the compare period and resets as d falls,
* then once in r on the timer's fire phase
xclock c d held sf vss vss vdd vdd clk sky130_fd_sc_hd__a22o_1
xlatch outp outn clk c held sc cmp cmpb fw fl vdd vss strongarm
.ends
