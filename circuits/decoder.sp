.subckt decoder din rst_n ibias data strobe valid err vdd vss ctrl_delay=1n

xinput din d db er ef vdd vss schmitt_edge
xbias ibias vbp vbpc vbpt vbn vpark vdd vss bias

xquad vbp vbpc vbpt vpark p0 p1 p2 p3 s0 s1 s2 s3
+ c0 c1 c2 c3 r0 r1 r2 r3 cal d er ef
+ trimp0 trimn0 trimp1 trimn1 trimp2 trimn2 trimp3 trimn3
+ cmp0 cmp1 cmp2 cmp3 vdd vss quad

* trim dacs stay outside the drawn quad
xdac0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trimp0 trimn0 vbn vdd vss trimdac
xdac1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trimp1 trimn1 vbn vdd vss trimdac
xdac2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trimp2 trimn2 vbn vdd vss trimdac
xdac3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trimp3 trimn3 vbn vdd vss trimdac

* the quad has no flag latches yet, so every flag input reads in range and err stays 0
xcontrol ef rst_n cmp0 cmp1 cmp2 cmp3 vdd vdd vdd vdd vdd vdd vdd vdd p0 p1 p2 p3
+ s0 s1 s2 s3 c0 c1 c2 c3 r0 r1 r2 r3 cal
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ data valid err vdd vss controller delay={ctrl_delay}

* strobe rises with the input, at least 30 ns after data moved
xstrobe d valid vss vss vdd vdd strobe sky130_fd_sc_hd__and2_2
.ends
