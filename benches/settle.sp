settle test of the first integrator, loaded by the second
.include ../spice/fosca_integrator1.spice
.include ../spice/fosca_integrator2.spice

* x = +0.5 of full scale. Decisions 0 1 1 1 (from the first, at 1.75 us: 1 1 0 1) keep v1 periodic
* between -0.112 and +0.056 V a side, and each decision 0 gives the larger half-scale step
* (+0.169 V a side) from -0.112 V a side. The one at 6.75 us, ten whole periods after run
* rises at 1.5 us, is measured.
.param x=0.5
.param period=500n high=249n edge=1n release=300n
.param stretch_from=6.80u stretch_to=7.30u

* supplies; the first integrator has its own, so that its bias switch-on shows in i(vdda)
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* references through their source impedance
vrefp refps 0 1.35
rrefp refps refp 20
crefp refp 0 100p
vrefn refns 0 0.45
rrefn refns refn 20
crefn refn 0 100p
vvcm vcms 0 0.9
rvcm vcms vcm 20
cvcm vcm 0 100p

* input
vinp inps 0 {0.9 + 0.45*x}
rinp inps inp 200
vinn inns 0 {0.9 - 0.45*x}
rinn inns inn 200

* clock, held low from the falling edge at 6.75 us to the rising edge at 7.5 us.
* The 750 ns phase ends within 1e-7 of the step from where a 2.25 us one ends.
vtick tick 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
vgate gate 0 pwl(0 {vdd} {stretch_from} {vdd} {stretch_from + edge} 0 {stretch_to} 0 {stretch_to + edge} {vdd})
bclk clks 0 v = min(v(tick), v(gate))
rclk clks clk 100

vpd pds 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rpd pds pd 100

* decisions from the bench: the comparator sees +-20 mV, set 50 ns after each rising edge
vcmpn cmpn 0 0.9
vcmps cmps 0 pwl(0 0.92 550n 0.92 551n 0.88 1050n 0.88 1051n 0.92 2000n 0.92) r=0
rcmp cmps cmpp 1k

xphase vdd 0 clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb full1 full2 cclk rst rstb run fosca_phase_gen
xcore vdd 0 pd iref1 iref2 fosca_bias_core
xint1 vdda 0 inp inn refp refn vcm y yb v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb full1 iref1 pd fosca_integrator1
xint2 vdd 0 v1p v1n refp refn vcm y yb v2p v2n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb full2 iref2 pd fosca_integrator2
xcomp vdd 0 cmpp cmpn cclk rst y yb ready fosca_comparator
cv2p v2p 0 30f
cv2n v2n 0 30f
crun run 0 50f

* reltol = 1e-4 throughout: with six warm-up periods, 1e-5 gave the same settle time within
* 0.3 ns at the three corners for 1.8 times the iterations, and 1e-3 in the warm-up let the
* comparator take wrong decisions, which left v1 off its periodic state
.options reltol=1e-4 method=gear klu
.save v(clk) v(v1p) v(v1n) i(vdda) v(xint1.vbn) v(xint1.vbp) v(xint1.vcasn) v(xint1.vcasp) v(xint1.cmfb)
.tran 0.1n 7.52u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(clk) v(v1p) v(v1n) i(vdda) v(xint1.vbn) v(xint1.vbp) v(xint1.vcasn) v(xint1.vcasp) v(xint1.cmfb)
.endc
.end
