.subckt quad vbp vbpc vbpt p0 p1 p2 p3 s0 s1 s2 s3
+ c0 c1 c2 c3 r0 r1 r2 r3 cal d er ef
+ trimp0 trimn0 trimp1 trimn1 trimp2 trimn2 trimp3 trimn3
+ cmp0 cmp1 cmp2 cmp3 fw0 fw1 fw2 fw3 fl0 fl1 fl2 fl3 vdd vss

* the flag current serves whichever slice is in s or c
xflagbranch vbp vbpc d rw rl vdd vss flagbranch

xslice0 vbp vbpc vbpt p0 s0 c0 r0 cal d er ef rw rl trimp0 trimn0 cmp0 fw0 fl0 vdd vss slice
xslice1 vbp vbpc vbpt p1 s1 c1 r1 cal d er ef rw rl trimp1 trimn1 cmp1 fw1 fl1 vdd vss slice
xslice2 vbp vbpc vbpt p2 s2 c2 r2 cal d er ef rw rl trimp2 trimn2 cmp2 fw2 fl2 vdd vss slice
xslice3 vbp vbpc vbpt p3 s3 c3 r3 cal d er ef rw rl trimp3 trimn3 cmp3 fw3 fl3 vdd vss slice
.ends
