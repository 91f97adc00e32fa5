* whole-decoder testbench body, included by the decode, power and calibration decks
* each deck sets freq, ctrl_delay and the controller view, and drives src
* signoff supplies vdd, the temperature, the models and the listed cells
.param per={1/freq}
.param release={3.3*per}

vdd vdd 0 {vdd}
ib vdd ibias 5u

* input through 1 kOhm
rsrc src din 1k

* reset released in the middle of a period
vrst rst_src 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rrst rst_src rst_n 1k

* the decoder's blocks at top level, since signoff renames the probes of an extracted cell
* only there, and a test holds them to the blocks and nets of circuits/decoder.sp
xinput din d db er ef vdd 0 schmitt_edge
xbias ibias vbp vbpc vbpt vbn vpark vdd 0 bias

xquad vbp vbpc vbpt vpark p0 p1 p2 p3 s0 s1 s2 s3
+ c0 c1 c2 c3 r0 r1 r2 r3 cal d er ef
+ trimp0 trimn0 trimp1 trimn1 trimp2 trimn2 trimp3 trimn3
+ cmp0 cmp1 cmp2 cmp3 vdd 0 quad

xdac0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trimp0 trimn0 vbn vdd 0 trimdac
xdac1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trimp1 trimn1 vbn vdd 0 trimdac
xdac2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trimp2 trimn2 vbn vdd 0 trimdac
xdac3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trimp3 trimn3 vbn vdd 0 trimdac

* the quad has no flag latches yet, so every flag input reads in range and err stays 0
xcontrol ef rst_n cmp0 cmp1 cmp2 cmp3 vdd vdd vdd vdd vdd vdd vdd vdd p0 p1 p2 p3
+ s0 s1 s2 s3 c0 c1 c2 c3 r0 r1 r2 r3 cal
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ data valid err vdd 0 controller delay={ctrl_delay}

xstrobe d valid 0 0 vdd vdd strobe sky130_fd_sc_hd__and2_2

* receiver inputs
xload_data data 0 0 vdd vdd data_in sky130_fd_sc_hd__inv_2
xload_strobe strobe 0 0 vdd vdd strobe_in sky130_fd_sc_hd__inv_2
xload_valid valid 0 0 vdd vdd valid_in sky130_fd_sc_hd__inv_2
xload_err err 0 0 vdd vdd err_in sky130_fd_sc_hd__inv_2

* about 1800 devices with the six-bit trim DACs, where klu takes about a quarter off
* the run time (ten periods at tt, 154 s against 110 s, with the DAC units written out)
.options klu
