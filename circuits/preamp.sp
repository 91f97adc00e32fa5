.subckt preamp inp inn outp outn vbpt trimp trimn vdd vss

* tail, 10 uA from two copies of the vbpt diode
xtail1 cs vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 cs vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt because the regular pfet needs about 1.2 V of vsg, which leaves the tail no headroom at 1.62 V
* 1.25 uA/um between the l 0.5 and l 1 points: vsg 0.49 to 0.63 V, gm/id 11 to 9 (gmid_pfet_lvt tt)
* l 0.7 trades gain for speed, so outp recovers from full overdrive within the 41.8 ns low time
* wells on cs bootstrap the gates, so c1 and c2 see overlap charge only
xinp outn inp cs cs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn outp inn cs cs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, diode on the outn side
* 1.25 uA/um at l 2: vgs 0.70 V, gm/id 12.8 (gmid_nfet tt), long for matching
xdiode outn outn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror outp outn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* about 30 fF on outp, the load row's end device with its gate on outp
* the latch's tail step pushes equal charge into both outputs, and outn carries the mirror's two
* gates, so a bare outp took a larger step, an offset of about 10 mV at ff_hot that used up trim range
* outp settles about three times slower for it, but the inputs rest balanced until the compare
xcapp vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim entry
* the dac sinks current, so trimp joins the diode node, where less current lifts outp
* the always-on pass devices give the trim ports nets of their own
xpassp outn vdd trimp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn outp vdd trimn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
