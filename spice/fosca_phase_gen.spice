.include fosca_gates.spice

* long-channel inverter that senses an rc node, so its crossover current stays small
.subckt fosca_phase_gen_sense vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends fosca_phase_gen_sense

* transmission gate, on while c is high
.subckt fosca_phase_gen_tgate vdd vss a b c cb
xn a c b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a cb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fosca_phase_gen_tgate

* rising-edge master-slave flip-flop with asynchronous clear, minimum devices
.subckt fosca_phase_gen_dffc vdd vss d ck ckb clr clrb q
xmaster vdd vss d m ckb ck fosca_phase_gen_tgate
xmfwd vdd vss m clrb mb fosca_nand2 wn=0.42 wp=0.42
xmfb vdd vss mb mf fosca_inv wn=0.42 wp=0.42
xmhold vdd vss mf m ck ckb fosca_phase_gen_tgate
xslave vdd vss mb s ck ckb fosca_phase_gen_tgate
xsfwd vdd vss s clr q fosca_nor2 wn=0.42 wp=0.84
xsfb vdd vss q sf fosca_inv wn=0.42 wp=0.42
xshold vdd vss sf s ckb ck fosca_phase_gen_tgate
.ends fosca_phase_gen_dffc

.subckt fosca_phase_gen vdd vss clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb full1 full2 cclk rst rstb run

* clocks gated by pd, high into the flip-flops and low into the phase logic,
* so a pd edge never makes a rising clock edge where it could act
xckfn vdd vss clk pd ckfb fosca_nor2 wn=0.42 wp=1
xckf vdd vss ckfb ckf fosca_inv wn=0.6 wp=1.2
xckpn vdd vss clk pdb ckpb fosca_nand2 wn=0.6 wp=0.6
xckp vdd vss ckpb ckp fosca_inv wn=0.6 wp=1.2
xpdin vdd vss pd pdb fosca_inv wn=0.42 wp=0.84

* Clear set at once by pd but released 1.7 to 2.6 ns after it, so the gated clock's
* falling edge at release has passed before the master can pass a 1.
xrclr pdb clrrc vss sky130_fd_pr__res_high_po w=0.35 l=80
xcclr vss clrrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclrs vdd vss clrrc pdlate fosca_phase_gen_sense
xclrbn vdd vss pd pdlate clrb fosca_nor2 wn=0.42 wp=1
xclr vdd vss clrb clr fosca_inv wn=0.6 wp=1.2

* Synchroniser, cleared at once by pd, run at the third rising edge after release. With
* two stages the first integration at ss, -40 C ended 0.13% short of its step after a
* 520 ns release, so the bias and common mode get one more clock.
xsync1 vdd vss vdd ckf ckfb clr clrb q1 fosca_phase_gen_dffc
xsync2 vdd vss q1d ckf ckfb clr clrb q2 fosca_phase_gen_dffc
xsync3 vdd vss q2d ckf ckfb clr clrb q3 fosca_phase_gen_dffc

* The flip-flops share the slow gated clock, and with mismatch q1 passed straight
* through the second one at the same edge. q1 reaches it 1.6 to 2.3 ns late, and q2
* reaches the third through the same rc delay.
xrq1 q1 q1rc vss sky130_fd_pr__res_high_po w=0.35 l=80
xcq1 vss q1rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1s vdd vss q1rc q1late fosca_phase_gen_sense
xq1d vdd vss q1late q1d fosca_inv wn=0.42 wp=0.84
xrq2 q2 q2rc vss sky130_fd_pr__res_high_po w=0.35 l=80
xcq2 vss q2rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2s vdd vss q2rc q2late fosca_phase_gen_sense
xq2d vdd vss q2late q2d fosca_inv wn=0.42 wp=0.84

* reset drivers, en follows the rst line so phase 1 starts after rst has fallen
* rst and rstb carry eight switch gates each, like the phase lines
xrsti vdd vss q3 rsti fosca_inv wn=0.42 wp=0.84
xrstbi vdd vss rsti runi fosca_inv wn=0.6 wp=1.2
xrst vdd vss runi rst fosca_inv wn=3 wp=6
xrstb vdd vss rsti rstb fosca_inv wn=3 wp=6
xrun vdd vss rsti run fosca_inv wn=1 wp=2
xen vdd vss rst en fosca_inv wn=0.42 wp=0.84
cw_rst rst vss 30f
cw_rstb rstb vss 30f

* phase 1, waits for the gap after p2d
* true lines drive eight 4 um nmos gates, complements eight 14 um lvt pmos gates
xp1n vdd vss ckp en g2n p1n fosca_nand3 wn=1 wp=1
xp1 vdd vss p1n p1 fosca_inv wn=1 wp=2
xp1e vdd vss p1n p1e fosca_inv wn=0.42 wp=0.84
xp1b vdd vss p1e p1b fosca_inv wn=3 wp=6
cw_p1 p1 vss 20f
cw_p1b p1b vss 30f

* p1d, lags p1 by the rc delay
* 49 kohm and about 0.13 pf give 4 ns. The pmos capacitor stays inverted below mid-rail,
* where the sense inverter trips on the rising edge that sets the fall lag.
xrd1 p1n d1rc vss sky130_fd_pr__res_high_po w=0.35 l=48
xcd1 vdd d1rc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1 vdd vss d1rc d1 fosca_phase_gen_sense
xp1dn vdd vss d1 en p1dn fosca_nand2 wn=1 wp=1
xp1d vdd vss p1dn p1d fosca_inv wn=1 wp=2
xp1de vdd vss p1dn p1de fosca_inv wn=0.42 wp=0.84
xp1db vdd vss p1de p1db fosca_inv wn=3 wp=6
cw_p1d p1d vss 20f
cw_p1db p1db vss 30f

* gap from p1d falling to p2 rising
* 51 kohm and about 0.2 pf give 9 to 14 ns over the corners. The nmos capacitor stays
* inverted above mid-rail, where the falling edge trips, and it has no cap corner to add
* to the resistor's.
xrg1 p1de g1rc vss sky130_fd_pr__res_high_po w=0.35 l=50
xcg1 vss g1rc vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg1 vdd vss g1rc g1n fosca_phase_gen_sense

* phase 2, waits for the gap after p1d
xp2n vdd vss ckpb en g1n p2n fosca_nand3 wn=1 wp=1
xp2 vdd vss p2n p2 fosca_inv wn=1 wp=2
xp2e vdd vss p2n p2e fosca_inv wn=0.42 wp=0.84
xp2b vdd vss p2e p2b fosca_inv wn=3 wp=6
cw_p2 p2 vss 20f
cw_p2b p2b vss 30f

* p2d, lags p2 and waits for the comparator's ready
xrd2 p2n d2rc vss sky130_fd_pr__res_high_po w=0.35 l=48
xcd2 vdd d2rc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 vdd vss d2rc d2 fosca_phase_gen_sense

* p2d gives up waiting about 12 ns after p2, so an undecided comparator costs the old bit
* rather than the whole integration
xrt2 p2n t2rc vss sky130_fd_pr__res_high_po w=0.35 l=150
xct2 vdd t2rc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 vdd vss t2rc late fosca_phase_gen_sense
xgon vdd vss ready late gon fosca_nor2 wn=0.42 wp=1
xgo vdd vss gon go fosca_inv wn=0.42 wp=0.84
xp2dn vdd vss d2 en go p2dn fosca_nand3 wn=1 wp=1
xp2d vdd vss p2dn p2d fosca_inv wn=1 wp=2
xp2de vdd vss p2dn p2de fosca_inv wn=0.42 wp=0.84
xp2db vdd vss p2de p2db fosca_inv wn=3 wp=6
cw_p2d p2d vss 20f
cw_p2db p2db vss 30f

* gap from p2d falling to p1 rising
xrg2 p2de g2rc vss sky130_fd_pr__res_high_po w=0.35 l=50
xcg2 vss g2rc vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg2 vdd vss g2rc g2n fosca_phase_gen_sense

* comparator clock from p1d falling until p2d has fallen
* arm holds it off for a few ns after reset so no runt pulse reaches the comparator.
* The clock term keeps cclk, and so ready, up until p2d is down, because p2d would
* otherwise fall with ready instead of 4 ns after p2.
xrarm en arm vss sky130_fd_pr__res_high_po w=0.35 l=20
xcarm vss arm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarmn vdd vss en arm armn fosca_nand2 wn=0.42 wp=0.42
xafter1 vdd vss p1de p1e armn after1 fosca_nor3 wn=0.42 wp=1.5
xbefore2 vdd vss ckp p2dn before2 fosca_nand2 wn=0.42 wp=0.42
xcclkn vdd vss after1 before2 cclkn fosca_nand2 wn=0.42 wp=0.42
xcclk vdd vss cclkn cclk fosca_inv wn=0.6 wp=1.2
cw_cclk cclk vss 10f

* bias phases, to the bias-branch selects
xfull1 vdd vss p1e full1 fosca_inv wn=0.6 wp=1.2
xfull2 vdd vss p2e full2 fosca_inv wn=0.6 wp=1.2
cw_full1 full1 vss 20f
cw_full2 full2 vss 20f

* cmfb precharge, p1 or reset
xp1rn vdd vss p1n en p1re fosca_nand2 wn=0.6 wp=0.6
xp1rb vdd vss p1re p1rb fosca_inv wn=3 wp=6
xp1ri vdd vss p1re p1rin fosca_inv wn=0.42 wp=0.84
xp1r vdd vss p1rin p1r fosca_inv wn=1 wp=2
cw_p1r p1r vss 20f
cw_p1rb p1rb vss 30f

.ends fosca_phase_gen
