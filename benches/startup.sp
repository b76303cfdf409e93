start-up of the bias core and its two bias branches, from power-down release and from a supply ramp
.param edge=1n release=2u ramp=10u stop=16u

* Release: start_ns counts from pd falling through half its swing at the core's pin, and ends where
* the output current last leaves 5% of its final value.
* Ramp: start_ns counts from the earlier of the output current first reaching 5% of its final value
* and the supply reaching {vdd}. It ends where the current last leaves 5% of its steady value at the
* present supply (the dc sweep below), judged where that value is at least a tenth of the final one.
* After the ramp the steady value is the final value.
* Each start_ns is that of the slower output.

* copy a: steady supply, pd released at {release}; the core has its own supply for its current,
* and both branches are held at full bias
vdda vdda 0 {vdd}
vddab vddab 0 {vdd}
vpda pdas 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rpda pdas pda 100
xcorea vdda 0 pda oa1 oa2 fosca_bias_core
vma1 oa1 ia1 0
vma2 oa2 ia2 0
xbranch1a vddab 0 ia1 pda vddab vbna1 vbpa1 vcasna1 vcaspa1 vrepa1 ena1 enba1 fosca_bias_branch
xbranch2a vddab 0 ia2 pda vddab vbna2 vbpa2 vcasna2 vcaspa2 vrepa2 ena2 enba2 fosca_bias_branch

* copy b: supply ramped from 0 over {ramp}, pd low throughout
vddb vddb 0 pwl(0 0 {ramp} {vdd})
vpdb pdbs 0 0
rpdb pdbs pdb 100
xcoreb vddb 0 pdb ob1 ob2 fosca_bias_core
vmb1 ob1 ib1 0
vmb2 ob2 ib2 0
xbranch1b vddb 0 ib1 pdb vddb vbnb1 vbpb1 vcasnb1 vcaspb1 vrepb1 enb1 enbb1 fosca_bias_branch
xbranch2b vddb 0 ib2 pdb vddb vbnb2 vbpb2 vcasnb2 vcaspb2 vrepb2 enb2 enbb2 fosca_bias_branch

.save v(pda) v(vddb) i(vma1) i(vma2) i(vmb1) i(vmb2) i(vdda)
* gear, because trapezoidal integration rang by several percent on the ammeter currents
.options method=gear
* a 3 ns maximum step moved the release start_ns at the fast corner by 2.9 ns
.tran 1n {stop} 0 2n

* Steady currents of copy b over its supply, for the ramp's band. Most points fall back on gmin
* stepping, so the sweep costs more than the transient. Steps of 20 mV moved the ramp's start_ns at
* the fast corner by 1.9 ns, and 10 mV steps stay within 0.2 ns of 5 mV ones.
.dc vddb 0 {vdd} 10m

.control
set wr_singlescale
set wr_vecnames
run
setplot tran1
wrdata startup.txt v(pda) v(vddb) i(vma1) i(vma2) i(vmb1) i(vmb2) i(vdda)
setplot dc1
wrdata startup_dc.txt i(vmb1) i(vmb2)
.endc
.end
