* folded-cascode ota with clocked adaptive bias

.subckt fosca_ota_amp vdd vss inp inn outp outn cmfb vbn vbp vcasn vcasp en enb

* input pair, 40 um2 each for flicker noise and offset
xinp fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Every current source is ten equal units, one always on and nine switched at the drain,
* so its gate line keeps its level between full and floor bias.

* tail, 2 uA units of short elements because their noise is common mode
xtail1 ta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsw1 tail vdd ta1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail9 ta9 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsw9 tail en ta9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding sources, 2 uA units of wide 1 um elements that saturate near 0.1 V even hot,
* and drain switches of twice the unit width that drop about 5 mV
xsrcp1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xssw1p fp vss sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcp9 sp9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xssw9p fp enb sp9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcn1 sn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xssw1n fn vss sn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcn9 sn9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
xssw9n fn enb sn9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes, one device a side so that no unit switching lands on the cascode gate lines,
* the pmos wide for a low saturation voltage at the top of the swing
xcasp outp vcasp fp vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcasn outn vcasp fn vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcanp outp vcasn kp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcann outn vcasn kn vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The cascode sources step by about 80 mV between floor and full bias, so the cascode
* gate lines are decoupled heavily to keep that step off the current sources.
xdcp vdd vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcn vss vcasn vss vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sinks set by the cmfb, 1 uA units. The elements are wide so that the cmfb node sits near
* 0.65 V at ss, -40 C; at 0.75 V the refresh switches of the cmfb network reach 236 kOhm and
* their capacitors added a 22 ns tail to the settling.
xsnkp1 kp1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xksw1p kp vdd kp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkp9 kp9 cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xksw9p kp en kp9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkn1 kn1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xksw1n kn vdd kn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkn9 kn9 cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xksw9n kn en kn9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The nine units of a source release channel charge onto their gate line when they turn on.
* Dummy elements whose source and drain swing the other way put most of it back.
xkbn enb vbn enb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbp en vbp en vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkcm enb cmfb enb vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIM trims that cancel the cascode-source step coupled onto the cascode gate lines
xkcp vcasp enb sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63
xkcn vcasn en sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35

.ends fosca_ota_amp
