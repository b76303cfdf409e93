* bias branch: gate lines for one ota, its replica sink level and the unit enables

* enable logic, long channels to keep its leakage low in power-down
.subckt fosca_branch_inv vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fosca_branch_inv

.subckt fosca_branch_nor2 vdd vss a b y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fosca_branch_nor2

.subckt fosca_bias_branch vdd vss iref pd full vbn vbp vcasn vcasp vrep en enb

* reference diode, long for matching with the line mirrors
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding source line, two source elements through a wide-swing diode
xbpn vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbps bp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpw bp2 vss bp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpc vbp vcasp bp2 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 m=2 ad=1.392 as=1.392 pd=10.18 ps=10.18

* tail line, its own diode so that the tail gates do not load iref
xbns bn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnw bn2 vss bn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnc vbn vcasp bn2 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xbnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascode line, triode device under a diode, opened in power-down. The triode drop is
* the folding sources' drain-source voltage at full bias, 0.11 V at ss, -40 C to 0.15 V at ss,
* 85 C. It rises 1.4 times over temperature, as the sources' saturation voltage does, where
* 0.42/1.3 rose 1.55 times. At 1.62 V and 85 C the pmos cascodes end the linear range, so the
* drop is kept short of what the sources' gain alone would want (L = 1.5 um gave 0.327 V a side
* at ff, 1.62 V, 85 C against 0.342 V now, for 3 dB more gain).
xcpn vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpt cp1 vcasp cp0 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=1.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcpx cp0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpd vcasp vcasp cp1 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* nmos cascode line, triode device under a diode, opened in power-down; the drop puts the
* sinks' drains at 0.18 to 0.24 V at ss
xcns cn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcnc vcasn vcasp cn1 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xcnd vcasn vcasn cn2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt cn2 vcasn cn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnx cn3 pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica sink level, source elements into sink elements, two of each for a fast wake-up
xrps rp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrpw rp2 vss rp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpc vrep vcasp rp2 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 m=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xrnc vrep vcasn rk1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnw rk1 vdd rk2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnk rk2 vrep vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wake-up boost: after power-down the folding source line must fall from vdd across
* the gates of every source element. A mirror element compares the line's current with half of iref and,
* while it is short, lets a sink of about 16 uA pull the line down.
xwm wd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xwr wd iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc wd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwi vdd vss wd wb fosca_branch_inv
xws vbp wb wk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwk wk iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The replica level also charges the cmfb capacitors while the ota is held in reset.
* A second comparator adds about 6 uA into it until its sink element carries its share.
xvm vd vrep vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvr vd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvc vd pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi vdd vss vd vdb fosca_branch_inv
xvs vrep vdb vk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvk vk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Power-down clamps. The cascode lines go to the rail that their own diodes pull away from,
* so they recover fast on release; their legs are opened so that no current flows.
xpdir iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcn vcasn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrp vrep pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcp vcasp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit enables
xipd vdd vss pd pdb fosca_branch_inv
xifl vdd vss full fullb fosca_branch_inv
xnen vdd vss fullb pd en fosca_branch_nor2
xien vdd vss en enb fosca_branch_inv

.ends fosca_bias_branch
