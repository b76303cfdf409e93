wake-up of the modulator from power-down
.include ../spice/fosca_modulator.spice

* x = -0.5 of full scale, so the first decision (y = 1) gives the larger step
.param x=-0.5
.param period=500n high=249n edge=1n
.param release=0.48u again=6.01u pulse=10u icm=0

vdd vdd 0 {vdd}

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

vinp inps 0 {0.9 + 0.45*x}
rinp inps inp 200
vinn inns 0 {0.9 - 0.45*x}
rinn inns inn 200

vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
rclk clks clk 100

* released at `release`, raised again at `again` for `pulse`; the reference step (measure/wake.py)
* lies between 4 periods after the first integration and `again`, five periods in each case,
* since at x = -0.5 four periods can pass without a decision 1
vpd pds 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0 {again} 0 {again + edge} {vdd} {again + pulse} {vdd} {again + pulse + edge} 0)
rpd pds pd 100

xmod vdd 0 clk pd inp inn refp refn vcm y run fosca_modulator
cy y 0 50f
crun run 0 50f

* a long sleep leaves the cmfb nodes anywhere between the rails (icm 0 or 1 of vdd)
.ic v(xmod.xint1.cmfb)={icm*vdd} v(xmod.xint2.cmfb)={icm*vdd}

.options reltol=1e-4 method=gear klu
.save v(clk) v(pd) v(run) v(y) v(xmod.v1p) v(xmod.v1n)
.tran 0.1n 6.8u 0 2n

.control
set wr_singlescale
set wr_vecnames

* release 20 ns before a rising edge, cmfb nodes at 0 V; pd rises 10 ns after a rising edge
run
wrdata wake1.txt v(clk) v(pd) v(run) v(y) v(xmod.v1p) v(xmod.v1n)

* release 20 ns after a rising edge, the latest run for its clock, cmfb nodes at vdd; pd rises
* 10 ns after a falling edge
alterparam release=0.52u
alterparam again=6.76u
alterparam icm=1
reset
run
wrdata wake2.txt v(clk) v(pd) v(run) v(y) v(xmod.v1p) v(xmod.v1n)

* release 20 ns before a falling edge, cmfb nodes at vdd; a 100 ns pd pulse
alterparam release=0.23u
alterparam again=6.01u
alterparam pulse=100n
reset
run
wrdata wake3.txt v(clk) v(pd) v(run) v(y) v(xmod.v1p) v(xmod.v1n)
.endc
.end
