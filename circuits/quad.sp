.subckt quad vbp vbpc vbpt vpark p0 p1 p2 p3 s0 s1 s2 s3
+ c0 c1 c2 c3 r0 r1 r2 r3 cal d er ef
+ trimp0 trimn0 trimp1 trimn1 trimp2 trimn2 trimp3 trimn3
+ cmp0 cmp1 cmp2 cmp3 vdd vss

xslice0 vbp vbpc vbpt vpark p0 s0 c0 r0 cal d er ef trimp0 trimn0 cmp0 vdd vss slice
xslice1 vbp vbpc vbpt vpark p1 s1 c1 r1 cal d er ef trimp1 trimn1 cmp1 vdd vss slice
xslice2 vbp vbpc vbpt vpark p2 s2 c2 r2 cal d er ef trimp2 trimn2 cmp2 vdd vss slice
xslice3 vbp vbpc vbpt vpark p3 s3 c3 r3 cal d er ef trimp3 trimn3 cmp3 vdd vss slice
.ends
