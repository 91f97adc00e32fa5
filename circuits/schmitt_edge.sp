.subckt schmitt_edge din d db er ef vdd vss

* reference at 0.35 vdd, the midpoint of the 0.7 vdd input swing
xrd1 vss div1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd4 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd5 div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd6 div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd7 div6 ref vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd8 ref div8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd9 div8 div9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd10 div9 div10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd11 div10 div11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd12 div11 div12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd13 div12 div13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd14 div13 div14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd15 div14 div15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd16 div15 div16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd17 div16 div17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd18 div17 div18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd19 div18 div19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd20 div19 vdd vss sky130_fd_pr__res_high_po w=0.35 l=100
* 200 fF holds ref against kickback from the pair
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail bias, about 1.1 uA through 700 kOhm at tt
xmbias bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb1 bias bias1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb3 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb4 bias3 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb5 bias4 bias5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb6 bias5 bias6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb7 bias6 bias7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb8 bias7 bias8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb9 bias8 bias9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb10 bias9 bias10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb11 bias10 bias11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb12 bias11 bias12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb13 bias12 bias13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb14 bias13 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* input pair
xmtail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  ; 18x the bias, about 20 uA at tt
xmin left din tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; lvt keeps vsd headroom at ss_cold with the gate at 0.57 V
xmref right ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 0.85 uA/um, gm/ID about 11 (pfet_lvt L=0.5, tt); area set by offset
* The tail node follows din while din is the lower gate, so it steals current from the pair on
* rising edges and returns it on falling ones. Half its capacitance, coupled from din, evens the
* two edges out. Each fF moves the width error by about 0.025% of the period at tt and 0.05% at
* ss_cold, so it must be chosen again after any change to the pair, the tail or its wiring.
xcneut din tail sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* hysteresis loads, cross pair 1.5x the diodes for about 40 mV
* area and current scaled together for the width error under mismatch
* l=2 would squeeze the pair into triode at ss_cold
xmdl left left vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmdr right right vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmxl left right vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xmxr right left vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

* output stages, one per polarity, nmos at two thirds of the diodes
* their mismatch shifts the edge timing, so the pmos mirrors are l=0.5 and the nmos keep l=1 to
* leave left and right fast
xmhm high_mirror right vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmhd high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhn high left vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmhp high high_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlm low_mirror left vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmld low_mirror low_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmln low right vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmlp low low_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* full swing
xmhip high_b high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhin high_b high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlip low_b low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlin low_b low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* data outputs, 30 fF each
xmdp d high_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn d high_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdbp db low_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdbn db low_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rising edge pulse, nor of high_b and its delayed complement
xmrd1p rise1 high_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; three long inverters set the 3.3 ns pulse at tt, which the s2 window latch needs to flip under its wire load
xmrd1n rise1 high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd2p rise2 rise1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd2n rise2 rise1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd3p rise3 rise2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd3n rise3 rise2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrg1 rise_stack high_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrg2 rise_pulse rise3 rise_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrg3 rise_pulse high_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrg4 rise_pulse rise3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrbp rise_pulse_b rise_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrbn rise_pulse_b rise_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmerp er rise_pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 50 fF load
xmern er rise_pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* falling edge pulse, the same cells on low_b
xmfd1p fall1 low_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd1n fall1 low_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd2p fall2 fall1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd2n fall2 fall1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd3p fall3 fall2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd3n fall3 fall2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfg1 fall_stack low_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfg2 fall_pulse fall3 fall_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfg3 fall_pulse low_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfg4 fall_pulse fall3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfbp fall_pulse_b fall_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfbn fall_pulse_b fall_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmefp ef fall_pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmefn ef fall_pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates, kept equal on the two halves
cw_tail tail vss 1f
cw_left left vss 1f
cw_right right vss 1f
cw_high high vss 1f
cw_low low vss 1f
cw_high_b high_b vss 2f
cw_low_b low_b vss 2f
cw_ref ref vss 2f

.ends
