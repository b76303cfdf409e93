.include fosca_integrator1.spice
.include fosca_integrator2.spice

.subckt fosca_modulator vdd vss clk pd inp inn refp refn vcm y run
xphase vdd vss clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb full1 full2 cclk rst rstb run fosca_phase_gen
xcore vdd vss pd iref1 iref2 fosca_bias_core
xint1 vdd vss inp inn refp refn vcm y yb v1p v1n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb full1 iref1 pd fosca_integrator1
xint2 vdd vss v1p v1n refp refn vcm y yb v2p v2n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb rst rstb full2 iref2 pd fosca_integrator2
xcomp vdd vss v2p v2n cclk rst y yb ready fosca_comparator
.ends fosca_modulator
