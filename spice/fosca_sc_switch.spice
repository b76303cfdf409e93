.subckt fosca_sc_switch vdd vss a b on onb
xn a on b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the low half
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ lvt, 2 to 8 kohm at 0.78 V
.ends fosca_sc_switch
