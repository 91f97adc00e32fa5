.subckt strongarm inp inn clk cb r rb q qb fw fl opb onb vdd vss

* clock buffer, the only load that clk sees
xclkinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2

* tail switch
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* the inputs sit near an nmos vgs (0.6 to 0.75 V), so a pmos pair keeps about 0.85 V of vsg at 1.62 V
* and lvt turns that into about 0.3 V of overdrive at ss_cold
* w 1 keeps the kickback into the light outp node small, and the pair's offset is divided by the preamp gain
xinp dn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn dp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regeneration
xcpp op on dp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpn on op dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnp op on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnn on op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset to ground while clk is low
xrdp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrop op clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron on clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latch
* op and on each drive one kit inverter, whose load does not depend on the held decision;
* a nor latch driven from op and on loaded them through gates whose channels the held state
* turned on or off, which moved the threshold with the last decision (see the note on it)
xbufp op vss vss vdd vdd opb sky130_fd_sc_hd__inv_1
xbufn on vss vss vdd vdd onb sky130_fd_sc_hd__inv_1
* the held decision takes only a firing in c, so the flag compare in r never overwrites it
* cb also blocks the last moments of r, while the latch still holds the flag decision
xholdq opb cb qb vss vss vdd vdd q sky130_fd_sc_hd__o21ai_1
xholdqb onb cb q vss vss vdd vdd qb sky130_fd_sc_hd__o21ai_1

* flag latches, dynamic, driven only in r and holding from its end until the next r
* in r, fw = q + op and fl = qb + op, since the held decision picks the unit and op says
* that it reached v1
* the enable devices are shared; the nodes they join are driven alike or only meet while q
* changes in c, when neither flag is read
xfen en rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfwkeep fw qb en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfwset fw opb en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflkeep fl q en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflset fl opb en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfwclear fw qb fsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflclear fl q fsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfres fsel opb fen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfenn fen r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
