preamp noise at the sampling common mode, for the model's comparator noise estimate

* signoff supplies vdd, the temperature and the corner models
.param vcm=0.43

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 5u
xbias ibias vbp vbpc vbpt vbn vpark vdd vss bias

* both inputs at the common mode that c1 and c2 reach, the trim dac at mid code
vin inp cm dc 0 ac 1
vcm cm 0 {vcm}
vinn inn 0 {vcm}
xpre inp inn outp outn vbpt trimp trimn vdd vss preamp
xdac vss vss vss vss vss vdd trimp trimn vbn vdd vss trimdac

* strongarm input gates as load
xsa outp outn vss q qb vdd vss strongarm

.control
set num_threads=1
ac dec 20 1k 10g
let gain = abs(v(outp) - v(outn))
meas ac gain_dc find gain at=1k
* vectors stay in their own plot, so the gain is carried to the noise plot as a variable
set gain_lf = $&gain_dc
noise v(outp, outn) vin dec 20 1k 10g
setplot noise2
let onoise_uv = 1e6*onoise_total
let noise_mv = 1e-3*onoise_uv/$gain_lf
echo "gain_dc = $gain_lf"
echo "output_noise_uv = $&onoise_uv"
echo "noise_mv = $&noise_mv"
.endc
.end
