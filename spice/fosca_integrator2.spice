.include fosca_sc_switch.spice
.include fosca_gates.spice
.include fosca_ota.spice

.subckt fosca_integrator2_network vdd vss inp inn refp refn vcm y yb outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb

* dac selects, break-before-make through p1d
xnandp vdd vss p1d y selpb fosca_nand2 wn=2 wp=4
xinvp vdd vss selpb selp fosca_inv wn=2 wp=4
xnandn vdd vss p1d yb selnb fosca_nand2 wn=2 wp=4
xinvn vdd vss selnb seln fosca_inv wn=2 wp=4

* sampling and dac capacitors share their top plates
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ cs2 0.25 pf
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp topp dacp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ cdac 62.5 ff, b2 = a1 a2
xcdn topn dacn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* sampling bottom plates
xsip vdd vss inp botp p2d p2db fosca_sc_switch
xsin vdd vss inn botn p2d p2db fosca_sc_switch
xsvp vdd vss botp vcm p1d p1db fosca_sc_switch
xsvn vdd vss botn vcm p1d p1db fosca_sc_switch

* dac bottom plates
xdvp vdd vss dacp vcm p2d p2db fosca_sc_switch
xdvn vdd vss dacn vcm p2d p2db fosca_sc_switch
xdrpp vdd vss refp dacp selp selpb fosca_sc_switch
xdrnp vdd vss refn dacp seln selnb fosca_sc_switch
xdrnn vdd vss refn dacn selp selpb fosca_sc_switch
xdrpn vdd vss refp dacn seln selnb fosca_sc_switch

* top plates
xscp vdd vss topp vcm p2 p2b fosca_sc_switch
xscn vdd vss topn vcm p2 p2b fosca_sc_switch
xstp vdd vss topp sump p1 p1b fosca_sc_switch
xstn vdd vss topn sumn p1 p1b fosca_sc_switch

* integrating capacitors, a2 = cs2/ci2 = 5/12
xcip sump outp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ ci2 0.6 pf
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* reset to vcm while run is low; the first phase 1 would otherwise integrate stale charge
xrop vdd vss outp vcm rst rstb fosca_sc_switch
xron vdd vss outn vcm rst rstb fosca_sc_switch
xrsp vdd vss sump vcm rst rstb fosca_sc_switch
xrsn vdd vss sumn vcm rst rstb fosca_sc_switch
xrtp vdd vss topp vcm rst rstb fosca_sc_switch
xrtn vdd vss topn vcm rst rstb fosca_sc_switch
xrbp vdd vss botp vcm rst rstb fosca_sc_switch
xrbn vdd vss botn vcm rst rstb fosca_sc_switch
xrdp vdd vss dacp vcm rst rstb fosca_sc_switch
xrdn vdd vss dacn vcm rst rstb fosca_sc_switch

* wire loads
cw_sump sump vss 3f
cw_sumn sumn vss 3f
cw_botp botp vss 5f
cw_botn botn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends fosca_integrator2_network

.subckt fosca_integrator2 vdd vss inp inn refp refn vcm y yb outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb full iref pd
xnet vdd vss inp inn refp refn vcm y yb outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb fosca_integrator2_network

* amplifier and its bias; sump drives the noninverting input, so outp is the ota's outn
xota vdd vss sump sumn outn outp cmfb vcm p1r p1rb p2 p2b rst rstb vbn vbp vcasn vcasp vrep en enb fosca_ota
xbias vdd vss iref pd full vbn vbp vcasn vcasp vrep en enb fosca_bias_branch

* wire loads between its ota and bias branch, estimates while it is not drawn
cw_aoutp outn vss 10f
cw_aoutn outp vss 10f
cw_cmfb cmfb vss 5f
cw_pre p1r vss 5f
cw_xfer p2 vss 5f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vcasn vcasn vss 20f
cw_vcasp vcasp vss 20f
cw_vrep vrep vss 10f
cw_en en vss 10f
cw_enb enb vss 10f
.ends fosca_integrator2
