average supply current of the converting modulator
.include ../spice/modulator.spice

.param x=0.3
.param period=500n high=249n edge=1n release=300n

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
vpd pds 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rpd pds pd 100

xmod vdd 0 clk pd inp inn refp refn vcm y run modulator
cy y 0 50f
crun run 0 50f

.options method=gear
.save i(vdd) v(run)
.tran 0.1n 8u 0 2n

* ten whole periods from 3 us, once run and the bias are steady; no figure unless run is high
.control
run
meas tran idd_avg avg i(vdd) from=3u to=8u
meas tran run_v find v(run) at=3u
let idd_avg_ua = -idd_avg*1e6
if run_v > 0.7
  print idd_avg_ua
else
  echo "idd_avg_ua = nan"
end
.endc
.end
