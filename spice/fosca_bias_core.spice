* self-biased constant-gm current reference

.subckt fosca_bias_core vdd vss pd ibias1 ibias2

* power-down inverter
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1:4 nmos pair in weak inversion, 71 mv across the resistor at 1 ua
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr vr vss vss sky130_fd_pr__res_high_po w=0.35 l=78

* lvt pmos mirror and outputs, short so that the gate line stays light
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 ibias1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter more for the first ota's settling
xp4 ibias2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up pull-up, 0.06 to 0.17 ua while the core runs
* The stack is standard pmos with its gates on vss and nothing on vn, because a pull-up gated by vn
* loaded vn with 0.2 pf and slowed the start several times over.
xsu1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu4 su4 vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu5 kick vss su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick node follows a rising supply, since the stack alone is too weak below 1.5 v at ss and -40 c
xcs kick vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* running core pulls kick low
xss kick vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* kick path from vp into vn, lvt so that it acts from about 1.2 v
xsk vp pdb mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi mid kick vn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps, kick precharged high for a start on release
* The pmos clamps are standard devices: an off lvt clamp leaks 0.1 to 0.4 ua into vp and kick at
* ff and 85 c, which moved the reference by 10%.
xcp vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck kick pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 ibias1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 ibias2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_vp vp vss 10f
cw_vn vn vss 10f
cw_ibias1 ibias1 vss 20f
cw_ibias2 ibias2 vss 20f

.ends fosca_bias_core
