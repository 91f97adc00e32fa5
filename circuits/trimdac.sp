.subckt trimdac b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss

* segment decoder, b5 b4 b3 to seven thermometer lines
* each line comes with its complement for the steering pair
xt1 b5 b4 b3 vss vss vdd vdd tb1 sky130_fd_sc_hd__nor3_1
xt2 b5 b4 vss vss vdd vdd tb2 sky130_fd_sc_hd__nor2_1
xt3 b4 b3 b5 vss vss vdd vdd tb3 sky130_fd_sc_hd__a21oi_1
xt4 b5 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xt5 b4 b3 b5 vss vss vdd vdd tb5 sky130_fd_sc_hd__o21ai_0
xt6 b5 b4 vss vss vdd vdd tb6 sky130_fd_sc_hd__nand2_1
xt7 b5 b4 b3 vss vss vdd vdd tb7 sky130_fd_sc_hd__nand3_1
xti1 tb1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xti2 tb2 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xti3 tb3 vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xti5 tb5 vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
xti6 tb6 vss vss vdd vdd t6 sky130_fd_sc_hd__inv_1
xti7 tb7 vss vss vdd vdd t7 sky130_fd_sc_hd__inv_1

* binary bits
xbi0 b0 vss vss vdd vdd bb0 sky130_fd_sc_hd__inv_1
xbi1 b1 vss vss vdd vdd bb1 sky130_fd_sc_hd__inv_1
xbi2 b2 vss vss vdd vdd bb2 sky130_fd_sc_hd__inv_1

* local unit bias
* units mirrored straight from vbn would need l near 30 um and recover too slowly after overdrive
* the copy is eight devices of the vbn diode's own size in series, because narrower segments
* moved the copy ratio by 18% either way across the corners
* a 4:1 pmos mirror then feeds a diode of seven units, each group one instance as the units below
xcopy1 nref vbn r1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy2 r1 vbn r2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy3 r2 vbn r3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy4 r3 vbn r4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy5 r4 vbn r5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy6 r5 vbn r6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy7 r6 vbn r7 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy8 r7 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xpcopy vbl nref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7

* unit cells, about 20 nA
* w 1 l 8 keeps the unit's current mismatch near 3%, so a segment step stays positive by a wide margin
* a group of n units in parallel is one instance with m = n and mult = n: the kit divides the
* threshold draw by sqrt(mult), the spread of n independent units, and ngspice evaluates one device
* binary groups of 1, 2 and 4 units, then seven thermometer segments of 8
xu_s0 s0 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu_s1 s1 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xu_s2 s2 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xu_g1 g1 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xu_g2 g2 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xu_g3 g3 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xu_g4 g4 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xu_g5 g5 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xu_g6 g6 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xu_g7 g7 vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8

* steering, a high bit or line sends its group to trimp
xsp0 trimp b0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0 trimn bb0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 trimp b1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 trimn bb1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 trimp b2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 trimn bb2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 trimp t1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1 trimn tb1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 trimp t2 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 trimn tb2 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3 trimp t3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3 trimn tb3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4 trimp b5 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn4 trimn tb4 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp5 trimp t5 g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn5 trimn tb5 g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp6 trimp t6 g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn6 trimn tb6 g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp7 trimp t7 g7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn7 trimn tb7 g7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, dac to preamp
cw_trimp trimp vss 2f
cw_trimn trimn vss 2f
.ends
