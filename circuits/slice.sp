.subckt slice vbp vbpc vbpt vpark p s c r cal d er ef trimp trimn cmp vdd vss

xbranch vbp vbpc ib vdd branch
xcapsw ib c1 c2 c1out c2out vpark p s c r cal er ef vdd vss capsw

* c2 on the positive input, so a long pulse reads 1
xpreamp c2out c1out outp outn vbpt trimp trimn vdd vss preamp

* latch clock: fires at the rising edge of the compare period, resets as d falls
xclock c d vss vss vdd vdd clk sky130_fd_sc_hd__and2_1
xlatch outp outn clk cmp cmpb vdd vss strongarm
.ends
