average supply current of the converting modulator, and its current in power-down
.include ../spice/fosca_modulator.spice

.param x=0.3
.param period=500n high=249n edge=1n release=300n sleep=8u

vdd vdd 0 {vdd}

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
vpd pds 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0 {sleep} 0 {sleep + edge} {vdd})
rpd pds pd 100

xmod vdd 0 clk pd inp inn refp refn vcm y run fosca_modulator
cy y 0 50f
crun run 0 50f

.options method=gear klu
.save i(vdd) v(run) v(clk) v(pd)
.tran 0.1n 9.3u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt i(vdd) v(run) v(clk) v(pd)
.endc
.end
