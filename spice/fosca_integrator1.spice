.include fosca_sc_switch.spice
.include fosca_gates.spice
.include fosca_ota.spice

.subckt fosca_integrator1_network vdd vss inp inn refp refn vcm y yb outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb

* dac selects, break-before-make through p2d
xnandp vdd vss p2d y selpb fosca_nand2 wn=2 wp=4
xinvp vdd vss selpb selp fosca_inv wn=2 wp=4
xnandn vdd vss p2d yb selnb fosca_nand2 wn=2 wp=4
xinvn vdd vss selnb seln fosca_inv wn=2 wp=4

* sampling capacitors, bottom plate on the input side
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2 $ cs1 0.5 pf, two units
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2

* bottom plates
xsip vdd vss inp botp p1d p1db fosca_sc_switch
xsin vdd vss inn botn p1d p1db fosca_sc_switch
xsrpp vdd vss refp botp selp selpb fosca_sc_switch
xsrnp vdd vss refn botp seln selnb fosca_sc_switch
xsrnn vdd vss refn botn selp selpb fosca_sc_switch
xsrpn vdd vss refp botn seln selnb fosca_sc_switch

* top plates
xscp vdd vss topp vcm p1 p1b fosca_sc_switch
xscn vdd vss topn vcm p1 p1b fosca_sc_switch
xstp vdd vss topp sump p2 p2b fosca_sc_switch
xstn vdd vss topn sumn p2 p2b fosca_sc_switch

* integrating capacitors, a1 = cs1/ci1 = 0.25
xcip sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=8 $ ci1 2 pf, eight units
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=8

* reset to vcm while run is low
xrop vdd vss outp vcm rst rstb fosca_sc_switch
xron vdd vss outn vcm rst rstb fosca_sc_switch
xrsp vdd vss sump vcm rst rstb fosca_sc_switch
xrsn vdd vss sumn vcm rst rstb fosca_sc_switch

.ends fosca_integrator1_network

.subckt fosca_integrator1 vdd vss inp inn refp refn vcm y yb outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb full iref pd
xnet vdd vss inp inn refp refn vcm y yb outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb fosca_integrator1_network

* amplifier and its bias; sump drives the noninverting input, so outp is the ota's outn
xota vdd vss sump sumn outn outp cmfb vcm p1r p1rb p2 p2b rst rstb vbn vbp vcasn vcasp vrep en enb fosca_ota
xbias vdd vss iref pd full vbn vbp vcasn vcasp vrep en enb fosca_bias_branch
.ends fosca_integrator1
