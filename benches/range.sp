linear output range of the integrators' ota at full bias
.include ../spice/fosca_ota.spice
* The ota runs open loop with its output common mode closed at DC by a bench sense through
* 1 GOhm, and a differential input is swept. The post finds where the incremental gain falls
* to half its value at the centre, and reads the gain at fixed output levels for the model.

vdd vdd 0 {vdd}
vvcm vcms 0 0.9
rvcm vcms vcm 100

xcore vdd 0 0 iref spare fosca_bias_core
xspare spare spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vdd 0 iref 0 vdd vbn vbp vcasn vcasp vrep en enb fosca_bias_branch
xota vdd 0 inp inn outp outn cmfb vcm 0 vdd vdd 0 0 vdd vbn vbp vcasn vcasp vrep en enb fosca_ota

* summing nodes driven about vcm
vdiff diff 0 0
binp inp 0 v = v(vcm) + v(diff)/2
binn inn 0 v = v(vcm) - v(diff)/2

* common-mode sense, open above DC
bsense sense 0 v = v(vrep) + 100*((v(outp) + v(outn))/2 - v(vcm))
rsense sense cmfb 1g

cload_p outp 0 0.3p
cload_n outn 0 0.3p

.control
set wr_singlescale
set wr_vecnames
dc vdiff -1m 1m 5u
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
wrdata range.txt vout vocm
.endc
.end
