.include fosca_gates.spice

.subckt fosca_comparator vdd vss inp inn clk rst y yb ready

* clock gated by reset
xrstinv vdd vss rst rstb fosca_inv wn=0.42 wp=0.84
xclkgate vdd vss clk rstb clkn fosca_nand2 wn=1 wp=1
xclkbuf vdd vss clkn cki fosca_inv wn=2 wp=2
cw_cki cki vss 5f

* input pair of 2 um^2 for offset, still under 20 ff per input
xtail tail cki vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp dip inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn din inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_dip dip vss 2f
cw_din din vss 2f

* regenerative latch, lvt pmos so it turns on at ss and -40 c
xlnp sp sn dip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn sn sp din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp sp sn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn sn sp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_sp sp vss 2f
cw_sn sn vss 2f

* precharge
xprep sp cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpren sn cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpredp dip cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpredn din cki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Buffer both latch nodes with equal inverters before the sr latch. Driven
* straight, the nand inputs load sp and sn by the stored bit and shift the threshold.
xbufp vdd vss sp ap fosca_inv wn=0.42 wp=0.84
xbufn vdd vss sn an fosca_inv wn=0.42 wp=0.84
xbufp2 vdd vss ap apb fosca_inv wn=0.42 wp=0.84
xbufn2 vdd vss an anb fosca_inv wn=0.42 wp=0.84

* sr latch, y and yb each drive four select gates and y the output pin
* nand2 sized as the nand3 so both buffers see the same load
xlatchy vdd vss apb yb y fosca_nand2 wn=3 wp=3
xlatchyb vdd vss anb y rstb yb fosca_nand3 wn=3 wp=3
cw_y y vss 10f
cw_yb yb vss 10f

* ready once the latch output that moves last agrees with the strongarm
xagreep vdd vss apb yb agreep fosca_nor2 wn=0.42 wp=1
xagreen vdd vss anb y agreen fosca_nor2 wn=0.42 wp=1
xnotready vdd vss agreep agreen notready fosca_nor2 wn=0.42 wp=1
xready vdd vss notready ready fosca_inv wn=0.6 wp=1.2
cw_ready ready vss 5f

.ends fosca_comparator
