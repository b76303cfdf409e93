linear output range and static curve of both integrators' otas at full bias, in place
.include ../spice/fosca_integrator1.spice
.include ../spice/fosca_integrator2.spice
* Each integrator's own ota, bias branch and wiring, at full bias with the switches held. The
* summing nodes are driven about vcm from the bench, the outputs run open loop, and each cmfb node
* is closed at DC by a bench sense through 1 GOhm. An ota's output is taken as outn - outp,
* because each integrator joins the ota's outputs to its own the other way round. The post finds
* where each incremental gain falls to half its value at the centre and reads the gains at fixed
* output levels; the model takes both curves. At the first ota's zero-output point a .noise run
* gives its input-referred noise in the band, the model's estimate of the ota's noise (devices
* are silent in a transient).

vdd vdd 0 {vdd}
vvcm vcms 0 0.9
rvcm vcms vcm 100
vrefp refp 0 1.35
vrefn refn 0 0.45

xcore vdd 0 0 iref1 iref2 fosca_bias_core

* phase 2 held for both, full bias, no reset
vhigh high 0 {vdd}
xint1 vdd 0 vcm vcm refp refn vcm 0 high o1p o1n 0 high 0 high high 0 high 0 0 high 0 high high iref1 0 fosca_integrator1
xint2 vdd 0 vcm vcm refp refn vcm 0 high o2p o2n 0 high 0 high high 0 high 0 0 high 0 high high iref2 0 fosca_integrator2

* summing nodes driven about vcm
vdiff diff 0 0 ac 1
bs1p xint1.sump 0 v = v(vcm) + v(diff)/2
bs1n xint1.sumn 0 v = v(vcm) - v(diff)/2
bs2p xint2.sump 0 v = v(vcm) + v(diff)/2
bs2n xint2.sumn 0 v = v(vcm) - v(diff)/2

* common-mode senses, open above DC
bc1 c1 0 v = v(xint1.vrep) + 100*((v(o1p) + v(o1n))/2 - v(vcm))
rc1 c1 xint1.cmfb 1g
bc2 c2 0 v = v(xint2.vrep) + 100*((v(o2p) + v(o2n))/2 - v(vcm))
rc2 c2 xint2.cmfb 1g

.control
set wr_singlescale
set wr_vecnames
dc vdiff -1m 1m 10u
let out1 = v(o1n) - v(o1p)
let out2 = v(o2n) - v(o2p)
let cm1 = (v(o1p) + v(o1n))/2
let cm2 = (v(o2p) + v(o2n))/2
wrdata range.txt out1 out2 cm1 cm2

* input noise of the first ota at its zero-output point, 30 Hz to 7.8 kHz
meas dc centre find v(diff) when out1=0
alter vdiff dc = $&centre
noise v(o1n, o1p) vdiff dec 20 30 7812.5
setplot noise2
let noise_uv = 1e6 * inoise_total
echo "ota_noise_estimate_uv = $&noise_uv"
.endc
.end
