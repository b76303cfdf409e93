* ota_ac: loop gain of the ota in both integrators by Tian's method, written by benches/ota_ac.py

* Every configuration holds one ota with its own bias branch and kit loads, its switches
* held by DC gate levels. The probe (vpr, vnr in series, ipr, inr into the ota side) breaks
* both outputs. The cmfb loop closes inside the ota, so the common-mode configurations hold
* its amplifier and cmfb network as two parts with the probe between them.
* The 1 GOhm resistors set the DC of the summing nodes and of the cmfb node only, and the
* common-mode sense reads the probe's load side so that it lies inside the measured loop.

.param vcm=0.9 dcm=0 kv=1 ki=0
vdd vdd 0 {vdd}

* first ota integrating, phase 2, full bias, differential probe
vcm_int1d vcms_int1d 0 {vcm}
rcm_int1d vcms_int1d cm_int1d 100
vrp_int1d rps_int1d 0 1.35
rrp_int1d rps_int1d rp_int1d 100
vrn_int1d rns_int1d 0 0.45
rrn_int1d rns_int1d rn_int1d 100
xb_int1d vdd 0 iref_int1d 0 vdd vbn_int1d vbp_int1d vcasn_int1d vcasp_int1d vrep_int1d en_int1d enb_int1d bias_branch
xo_int1d vdd 0 sp_int1d sn_int1d op_int1d on_int1d cmfb_int1d cm_int1d 0 vdd vdd 0 0 vdd vbn_int1d vbp_int1d vcasn_int1d vcasp_int1d vrep_int1d en_int1d enb_int1d ota
vpr_int1d lp_int1d op_int1d dc 0 ac {kv}
vnr_int1d ln_int1d on_int1d dc 0 ac {-1*kv}
ipr_int1d 0 op_int1d dc 0 ac {ki}
inr_int1d 0 on_int1d dc 0 ac {-1*ki}
bcs_int1d cs_int1d 0 v = v(vrep_int1d) + 100*((v(lp_int1d) + v(ln_int1d))/2 - v(cm_int1d) - dcm)
rcs_int1d cs_int1d cmfb_int1d 1g
rdcp_int1d sp_int1d ln_int1d 1g
xrsp_int1dn sp_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_int1dp sp_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_int1dn lp_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_int1dp lp_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_int1d sp_int1d ln_int1d sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsp_int1d tp_int1d bp_int1d sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstp_int1dn sp_int1d vdd tp_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_int1dp sp_int1d 0 tp_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_int1dn tp_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_int1dp tp_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrp_int1dn bp_int1d vdd rp_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrp_int1dp bp_int1d 0 rp_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbop_int1dn bp_int1d 0 rn_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbop_int1dp bp_int1d vdd rn_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxp_int1dn bp_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxp_int1dp bp_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubp_int1dn lp_int1d vdd up_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubp_int1dp lp_int1d 0 up_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcup_int1d vp_int1d up_int1d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvp_int1dn up_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvp_int1dp up_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtp_int1dn vp_int1d vdd cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtp_int1dp vp_int1d 0 cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
rdcn_int1d sn_int1d lp_int1d 1g
xrsn_int1dn sn_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_int1dp sn_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_int1dn ln_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_int1dp ln_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_int1d sn_int1d lp_int1d sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsn_int1d tn_int1d bn_int1d sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstn_int1dn sn_int1d vdd tn_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_int1dp sn_int1d 0 tn_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_int1dn tn_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_int1dp tn_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrn_int1dn bn_int1d vdd rn_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrn_int1dp bn_int1d 0 rn_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbon_int1dn bn_int1d 0 rp_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbon_int1dp bn_int1d vdd rp_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxn_int1dn bn_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxn_int1dp bn_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubn_int1dn ln_int1d vdd un_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubn_int1dp ln_int1d 0 un_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcun_int1d vn_int1d un_int1d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvn_int1dn un_int1d 0 cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvn_int1dp un_int1d vdd cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtn_int1dn vn_int1d vdd cm_int1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtn_int1dp vn_int1d 0 cm_int1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* first ota holding, phase 1, floor bias, differential probe
vcm_hold1d vcms_hold1d 0 {vcm}
rcm_hold1d vcms_hold1d cm_hold1d 100
vrp_hold1d rps_hold1d 0 1.35
rrp_hold1d rps_hold1d rp_hold1d 100
vrn_hold1d rns_hold1d 0 0.45
rrn_hold1d rns_hold1d rn_hold1d 100
xb_hold1d vdd 0 iref_hold1d 0 0 vbn_hold1d vbp_hold1d vcasn_hold1d vcasp_hold1d vrep_hold1d en_hold1d enb_hold1d bias_branch
xo_hold1d vdd 0 sp_hold1d sn_hold1d op_hold1d on_hold1d cmfb_hold1d cm_hold1d vdd 0 0 vdd 0 vdd vbn_hold1d vbp_hold1d vcasn_hold1d vcasp_hold1d vrep_hold1d en_hold1d enb_hold1d ota
vpr_hold1d lp_hold1d op_hold1d dc 0 ac {kv}
vnr_hold1d ln_hold1d on_hold1d dc 0 ac {-1*kv}
ipr_hold1d 0 op_hold1d dc 0 ac {ki}
inr_hold1d 0 on_hold1d dc 0 ac {-1*ki}
bcs_hold1d cs_hold1d 0 v = v(vrep_hold1d) + 100*((v(lp_hold1d) + v(ln_hold1d))/2 - v(cm_hold1d) - dcm)
rcs_hold1d cs_hold1d cmfb_hold1d 1g
rdcp_hold1d sp_hold1d ln_hold1d 1g
xrsp_hold1dn sp_hold1d 0 cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_hold1dp sp_hold1d vdd cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_hold1dn lp_hold1d 0 cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_hold1dp lp_hold1d vdd cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_hold1d sp_hold1d ln_hold1d sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsp_hold1d tp_hold1d bp_hold1d sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstp_hold1dn sp_hold1d 0 tp_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_hold1dp sp_hold1d vdd tp_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_hold1dn tp_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_hold1dp tp_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrp_hold1dn bp_hold1d 0 rp_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrp_hold1dp bp_hold1d vdd rp_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbop_hold1dn bp_hold1d 0 rn_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbop_hold1dp bp_hold1d vdd rn_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxp_hold1dn bp_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxp_hold1dp bp_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubp_hold1dn lp_hold1d 0 up_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubp_hold1dp lp_hold1d vdd up_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcup_hold1d vp_hold1d up_hold1d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvp_hold1dn up_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvp_hold1dp up_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtp_hold1dn vp_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtp_hold1dp vp_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
rdcn_hold1d sn_hold1d lp_hold1d 1g
xrsn_hold1dn sn_hold1d 0 cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_hold1dp sn_hold1d vdd cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_hold1dn ln_hold1d 0 cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_hold1dp ln_hold1d vdd cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_hold1d sn_hold1d lp_hold1d sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsn_hold1d tn_hold1d bn_hold1d sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstn_hold1dn sn_hold1d 0 tn_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_hold1dp sn_hold1d vdd tn_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_hold1dn tn_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_hold1dp tn_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrn_hold1dn bn_hold1d 0 rn_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrn_hold1dp bn_hold1d vdd rn_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbon_hold1dn bn_hold1d 0 rp_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbon_hold1dp bn_hold1d vdd rp_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxn_hold1dn bn_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxn_hold1dp bn_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubn_hold1dn ln_hold1d 0 un_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubn_hold1dp ln_hold1d vdd un_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcun_hold1d vn_hold1d un_hold1d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvn_hold1dn un_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvn_hold1dp un_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtn_hold1dn vn_hold1d vdd cm_hold1d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtn_hold1dp vn_hold1d 0 cm_hold1d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* second ota integrating, phase 1, full bias, differential probe
vcm_int2d vcms_int2d 0 {vcm}
rcm_int2d vcms_int2d cm_int2d 100
vrp_int2d rps_int2d 0 1.35
rrp_int2d rps_int2d rp_int2d 100
vrn_int2d rns_int2d 0 0.45
rrn_int2d rns_int2d rn_int2d 100
xb_int2d vdd 0 iref_int2d 0 vdd vbn_int2d vbp_int2d vcasn_int2d vcasp_int2d vrep_int2d en_int2d enb_int2d bias_branch
xo_int2d vdd 0 sp_int2d sn_int2d op_int2d on_int2d cmfb_int2d cm_int2d vdd 0 0 vdd 0 vdd vbn_int2d vbp_int2d vcasn_int2d vcasp_int2d vrep_int2d en_int2d enb_int2d ota
vpr_int2d lp_int2d op_int2d dc 0 ac {kv}
vnr_int2d ln_int2d on_int2d dc 0 ac {-1*kv}
ipr_int2d 0 op_int2d dc 0 ac {ki}
inr_int2d 0 on_int2d dc 0 ac {-1*ki}
bcs_int2d cs_int2d 0 v = v(vrep_int2d) + 100*((v(lp_int2d) + v(ln_int2d))/2 - v(cm_int2d) - dcm)
rcs_int2d cs_int2d cmfb_int2d 1g
rdcp_int2d sp_int2d ln_int2d 1g
xrsp_int2dn sp_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_int2dp sp_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_int2dn lp_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_int2dp lp_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_int2d sp_int2d ln_int2d sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsp_int2d tp_int2d bp_int2d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp_int2d tp_int2d dp_int2d sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstp_int2dn sp_int2d vdd tp_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_int2dp sp_int2d 0 tp_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_int2dn tp_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_int2dp tp_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvp_int2dn bp_int2d vdd cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvp_int2dp bp_int2d 0 cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrp_int2dn dp_int2d vdd rp_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrp_int2dp dp_int2d 0 rp_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdop_int2dn dp_int2d 0 rn_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdop_int2dp dp_int2d vdd rn_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvp_int2dn dp_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvp_int2dp dp_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqp_int2d 0 lp_int2d 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
rdcn_int2d sn_int2d lp_int2d 1g
xrsn_int2dn sn_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_int2dp sn_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_int2dn ln_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_int2dp ln_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_int2d sn_int2d lp_int2d sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsn_int2d tn_int2d bn_int2d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn_int2d tn_int2d dn_int2d sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstn_int2dn sn_int2d vdd tn_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_int2dp sn_int2d 0 tn_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_int2dn tn_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_int2dp tn_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvn_int2dn bn_int2d vdd cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvn_int2dp bn_int2d 0 cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrn_int2dn dn_int2d vdd rn_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrn_int2dp dn_int2d 0 rn_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdon_int2dn dn_int2d 0 rp_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdon_int2dp dn_int2d vdd rp_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvn_int2dn dn_int2d 0 cm_int2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvn_int2dp dn_int2d vdd cm_int2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqn_int2d 0 ln_int2d 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second ota holding, phase 2, floor bias, differential probe
vcm_hold2d vcms_hold2d 0 {vcm}
rcm_hold2d vcms_hold2d cm_hold2d 100
vrp_hold2d rps_hold2d 0 1.35
rrp_hold2d rps_hold2d rp_hold2d 100
vrn_hold2d rns_hold2d 0 0.45
rrn_hold2d rns_hold2d rn_hold2d 100
xb_hold2d vdd 0 iref_hold2d 0 0 vbn_hold2d vbp_hold2d vcasn_hold2d vcasp_hold2d vrep_hold2d en_hold2d enb_hold2d bias_branch
xo_hold2d vdd 0 sp_hold2d sn_hold2d op_hold2d on_hold2d cmfb_hold2d cm_hold2d 0 vdd vdd 0 0 vdd vbn_hold2d vbp_hold2d vcasn_hold2d vcasp_hold2d vrep_hold2d en_hold2d enb_hold2d ota
vpr_hold2d lp_hold2d op_hold2d dc 0 ac {kv}
vnr_hold2d ln_hold2d on_hold2d dc 0 ac {-1*kv}
ipr_hold2d 0 op_hold2d dc 0 ac {ki}
inr_hold2d 0 on_hold2d dc 0 ac {-1*ki}
bcs_hold2d cs_hold2d 0 v = v(vrep_hold2d) + 100*((v(lp_hold2d) + v(ln_hold2d))/2 - v(cm_hold2d) - dcm)
rcs_hold2d cs_hold2d cmfb_hold2d 1g
rdcp_hold2d sp_hold2d ln_hold2d 1g
xrsp_hold2dn sp_hold2d 0 cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_hold2dp sp_hold2d vdd cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_hold2dn lp_hold2d 0 cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_hold2dp lp_hold2d vdd cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_hold2d sp_hold2d ln_hold2d sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsp_hold2d tp_hold2d bp_hold2d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp_hold2d tp_hold2d dp_hold2d sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstp_hold2dn sp_hold2d 0 tp_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_hold2dp sp_hold2d vdd tp_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_hold2dn tp_hold2d vdd cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_hold2dp tp_hold2d 0 cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvp_hold2dn bp_hold2d vdd cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvp_hold2dp bp_hold2d 0 cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrp_hold2dn dp_hold2d 0 rp_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrp_hold2dp dp_hold2d vdd rp_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdop_hold2dn dp_hold2d 0 rn_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdop_hold2dp dp_hold2d vdd rn_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvp_hold2dn dp_hold2d vdd cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvp_hold2dp dp_hold2d 0 cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqp_hold2d 0 lp_hold2d 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
rdcn_hold2d sn_hold2d lp_hold2d 1g
xrsn_hold2dn sn_hold2d 0 cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_hold2dp sn_hold2d vdd cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_hold2dn ln_hold2d 0 cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_hold2dp ln_hold2d vdd cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_hold2d sn_hold2d lp_hold2d sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsn_hold2d tn_hold2d bn_hold2d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn_hold2d tn_hold2d dn_hold2d sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstn_hold2dn sn_hold2d 0 tn_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_hold2dp sn_hold2d vdd tn_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_hold2dn tn_hold2d vdd cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_hold2dp tn_hold2d 0 cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvn_hold2dn bn_hold2d vdd cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvn_hold2dp bn_hold2d 0 cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrn_hold2dn dn_hold2d 0 rn_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrn_hold2dp dn_hold2d vdd rn_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdon_hold2dn dn_hold2d 0 rp_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdon_hold2dp dn_hold2d vdd rp_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvn_hold2dn dn_hold2d vdd cm_hold2d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvn_hold2dp dn_hold2d 0 cm_hold2d vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqn_hold2d 0 ln_hold2d 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* first ota integrating, phase 2, full bias, common-mode probe
vcm_int1c vcms_int1c 0 {vcm}
rcm_int1c vcms_int1c cm_int1c 100
vrp_int1c rps_int1c 0 1.35
rrp_int1c rps_int1c rp_int1c 100
vrn_int1c rns_int1c 0 0.45
rrn_int1c rns_int1c rn_int1c 100
xb_int1c vdd 0 iref_int1c 0 vdd vbn_int1c vbp_int1c vcasn_int1c vcasp_int1c vrep_int1c en_int1c enb_int1c bias_branch
xa_int1c vdd 0 sp_int1c sn_int1c op_int1c on_int1c cmfb_int1c vbn_int1c vbp_int1c vcasn_int1c vcasp_int1c en_int1c enb_int1c ota_amp
xc_int1c vdd 0 lp_int1c ln_int1c cmfb_int1c cm_int1c vrep_int1c 0 vdd vdd 0 0 vdd ota_cmfb
vpr_int1c lp_int1c op_int1c dc 0 ac {kv}
vnr_int1c ln_int1c on_int1c dc 0 ac {1*kv}
ipr_int1c 0 op_int1c dc 0 ac {ki}
inr_int1c 0 on_int1c dc 0 ac {1*ki}
bcs_int1c cs_int1c 0 v = v(vrep_int1c) + 100*((v(lp_int1c) + v(ln_int1c))/2 - v(cm_int1c) - dcm)
rcs_int1c cs_int1c cmfb_int1c 1g
rdcp_int1c sp_int1c ln_int1c 1g
xrsp_int1cn sp_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_int1cp sp_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_int1cn lp_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_int1cp lp_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_int1c sp_int1c ln_int1c sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsp_int1c tp_int1c bp_int1c sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstp_int1cn sp_int1c vdd tp_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_int1cp sp_int1c 0 tp_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_int1cn tp_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_int1cp tp_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrp_int1cn bp_int1c vdd rp_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrp_int1cp bp_int1c 0 rp_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbop_int1cn bp_int1c 0 rn_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbop_int1cp bp_int1c vdd rn_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxp_int1cn bp_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxp_int1cp bp_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubp_int1cn lp_int1c vdd up_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubp_int1cp lp_int1c 0 up_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcup_int1c vp_int1c up_int1c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvp_int1cn up_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvp_int1cp up_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtp_int1cn vp_int1c vdd cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtp_int1cp vp_int1c 0 cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
rdcn_int1c sn_int1c lp_int1c 1g
xrsn_int1cn sn_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_int1cp sn_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_int1cn ln_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_int1cp ln_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_int1c sn_int1c lp_int1c sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsn_int1c tn_int1c bn_int1c sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstn_int1cn sn_int1c vdd tn_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_int1cp sn_int1c 0 tn_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_int1cn tn_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_int1cp tn_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrn_int1cn bn_int1c vdd rn_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrn_int1cp bn_int1c 0 rn_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbon_int1cn bn_int1c 0 rp_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbon_int1cp bn_int1c vdd rp_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxn_int1cn bn_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxn_int1cp bn_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubn_int1cn ln_int1c vdd un_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubn_int1cp ln_int1c 0 un_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcun_int1c vn_int1c un_int1c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvn_int1cn un_int1c 0 cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvn_int1cp un_int1c vdd cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtn_int1cn vn_int1c vdd cm_int1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtn_int1cp vn_int1c 0 cm_int1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* first ota holding, phase 1, floor bias, common-mode probe
vcm_hold1c vcms_hold1c 0 {vcm}
rcm_hold1c vcms_hold1c cm_hold1c 100
vrp_hold1c rps_hold1c 0 1.35
rrp_hold1c rps_hold1c rp_hold1c 100
vrn_hold1c rns_hold1c 0 0.45
rrn_hold1c rns_hold1c rn_hold1c 100
xb_hold1c vdd 0 iref_hold1c 0 0 vbn_hold1c vbp_hold1c vcasn_hold1c vcasp_hold1c vrep_hold1c en_hold1c enb_hold1c bias_branch
xa_hold1c vdd 0 sp_hold1c sn_hold1c op_hold1c on_hold1c cmfb_hold1c vbn_hold1c vbp_hold1c vcasn_hold1c vcasp_hold1c en_hold1c enb_hold1c ota_amp
xc_hold1c vdd 0 lp_hold1c ln_hold1c cmfb_hold1c cm_hold1c vrep_hold1c vdd 0 0 vdd 0 vdd ota_cmfb
vpr_hold1c lp_hold1c op_hold1c dc 0 ac {kv}
vnr_hold1c ln_hold1c on_hold1c dc 0 ac {1*kv}
ipr_hold1c 0 op_hold1c dc 0 ac {ki}
inr_hold1c 0 on_hold1c dc 0 ac {1*ki}
bcs_hold1c cs_hold1c 0 v = v(vrep_hold1c) + 100*((v(lp_hold1c) + v(ln_hold1c))/2 - v(cm_hold1c) - dcm)
rcs_hold1c cs_hold1c cmfb_hold1c 1g
rdcp_hold1c sp_hold1c ln_hold1c 1g
xrsp_hold1cn sp_hold1c 0 cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_hold1cp sp_hold1c vdd cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_hold1cn lp_hold1c 0 cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_hold1cp lp_hold1c vdd cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_hold1c sp_hold1c ln_hold1c sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsp_hold1c tp_hold1c bp_hold1c sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstp_hold1cn sp_hold1c 0 tp_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_hold1cp sp_hold1c vdd tp_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_hold1cn tp_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_hold1cp tp_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrp_hold1cn bp_hold1c 0 rp_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrp_hold1cp bp_hold1c vdd rp_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbop_hold1cn bp_hold1c 0 rn_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbop_hold1cp bp_hold1c vdd rn_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxp_hold1cn bp_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxp_hold1cp bp_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubp_hold1cn lp_hold1c 0 up_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubp_hold1cp lp_hold1c vdd up_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcup_hold1c vp_hold1c up_hold1c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvp_hold1cn up_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvp_hold1cp up_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtp_hold1cn vp_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtp_hold1cp vp_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
rdcn_hold1c sn_hold1c lp_hold1c 1g
xrsn_hold1cn sn_hold1c 0 cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_hold1cp sn_hold1c vdd cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_hold1cn ln_hold1c 0 cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_hold1cp ln_hold1c vdd cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_hold1c sn_hold1c lp_hold1c sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcsn_hold1c tn_hold1c bn_hold1c sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstn_hold1cn sn_hold1c 0 tn_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_hold1cp sn_hold1c vdd tn_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_hold1cn tn_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_hold1cp tn_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbrn_hold1cn bn_hold1c 0 rn_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrn_hold1cp bn_hold1c vdd rn_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbon_hold1cn bn_hold1c 0 rp_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbon_hold1cp bn_hold1c vdd rp_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbxn_hold1cn bn_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbxn_hold1cp bn_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xubn_hold1cn ln_hold1c 0 un_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubn_hold1cp ln_hold1c vdd un_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcun_hold1c vn_hold1c un_hold1c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xuvn_hold1cn un_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuvn_hold1cp un_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvtn_hold1cn vn_hold1c vdd cm_hold1c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtn_hold1cp vn_hold1c 0 cm_hold1c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* second ota integrating, phase 1, full bias, common-mode probe
vcm_int2c vcms_int2c 0 {vcm}
rcm_int2c vcms_int2c cm_int2c 100
vrp_int2c rps_int2c 0 1.35
rrp_int2c rps_int2c rp_int2c 100
vrn_int2c rns_int2c 0 0.45
rrn_int2c rns_int2c rn_int2c 100
xb_int2c vdd 0 iref_int2c 0 vdd vbn_int2c vbp_int2c vcasn_int2c vcasp_int2c vrep_int2c en_int2c enb_int2c bias_branch
xa_int2c vdd 0 sp_int2c sn_int2c op_int2c on_int2c cmfb_int2c vbn_int2c vbp_int2c vcasn_int2c vcasp_int2c en_int2c enb_int2c ota_amp
xc_int2c vdd 0 lp_int2c ln_int2c cmfb_int2c cm_int2c vrep_int2c vdd 0 0 vdd 0 vdd ota_cmfb
vpr_int2c lp_int2c op_int2c dc 0 ac {kv}
vnr_int2c ln_int2c on_int2c dc 0 ac {1*kv}
ipr_int2c 0 op_int2c dc 0 ac {ki}
inr_int2c 0 on_int2c dc 0 ac {1*ki}
bcs_int2c cs_int2c 0 v = v(vrep_int2c) + 100*((v(lp_int2c) + v(ln_int2c))/2 - v(cm_int2c) - dcm)
rcs_int2c cs_int2c cmfb_int2c 1g
rdcp_int2c sp_int2c ln_int2c 1g
xrsp_int2cn sp_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_int2cp sp_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_int2cn lp_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_int2cp lp_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_int2c sp_int2c ln_int2c sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsp_int2c tp_int2c bp_int2c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp_int2c tp_int2c dp_int2c sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstp_int2cn sp_int2c vdd tp_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_int2cp sp_int2c 0 tp_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_int2cn tp_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_int2cp tp_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvp_int2cn bp_int2c vdd cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvp_int2cp bp_int2c 0 cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrp_int2cn dp_int2c vdd rp_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrp_int2cp dp_int2c 0 rp_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdop_int2cn dp_int2c 0 rn_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdop_int2cp dp_int2c vdd rn_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvp_int2cn dp_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvp_int2cp dp_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqp_int2c 0 lp_int2c 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
rdcn_int2c sn_int2c lp_int2c 1g
xrsn_int2cn sn_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_int2cp sn_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_int2cn ln_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_int2cp ln_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_int2c sn_int2c lp_int2c sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsn_int2c tn_int2c bn_int2c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn_int2c tn_int2c dn_int2c sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstn_int2cn sn_int2c vdd tn_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_int2cp sn_int2c 0 tn_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_int2cn tn_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_int2cp tn_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvn_int2cn bn_int2c vdd cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvn_int2cp bn_int2c 0 cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrn_int2cn dn_int2c vdd rn_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrn_int2cp dn_int2c 0 rn_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdon_int2cn dn_int2c 0 rp_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdon_int2cp dn_int2c vdd rp_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvn_int2cn dn_int2c 0 cm_int2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvn_int2cp dn_int2c vdd cm_int2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqn_int2c 0 ln_int2c 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second ota holding, phase 2, floor bias, common-mode probe
vcm_hold2c vcms_hold2c 0 {vcm}
rcm_hold2c vcms_hold2c cm_hold2c 100
vrp_hold2c rps_hold2c 0 1.35
rrp_hold2c rps_hold2c rp_hold2c 100
vrn_hold2c rns_hold2c 0 0.45
rrn_hold2c rns_hold2c rn_hold2c 100
xb_hold2c vdd 0 iref_hold2c 0 0 vbn_hold2c vbp_hold2c vcasn_hold2c vcasp_hold2c vrep_hold2c en_hold2c enb_hold2c bias_branch
xa_hold2c vdd 0 sp_hold2c sn_hold2c op_hold2c on_hold2c cmfb_hold2c vbn_hold2c vbp_hold2c vcasn_hold2c vcasp_hold2c en_hold2c enb_hold2c ota_amp
xc_hold2c vdd 0 lp_hold2c ln_hold2c cmfb_hold2c cm_hold2c vrep_hold2c 0 vdd vdd 0 0 vdd ota_cmfb
vpr_hold2c lp_hold2c op_hold2c dc 0 ac {kv}
vnr_hold2c ln_hold2c on_hold2c dc 0 ac {1*kv}
ipr_hold2c 0 op_hold2c dc 0 ac {ki}
inr_hold2c 0 on_hold2c dc 0 ac {1*ki}
bcs_hold2c cs_hold2c 0 v = v(vrep_hold2c) + 100*((v(lp_hold2c) + v(ln_hold2c))/2 - v(cm_hold2c) - dcm)
rcs_hold2c cs_hold2c cmfb_hold2c 1g
rdcp_hold2c sp_hold2c ln_hold2c 1g
xrsp_hold2cn sp_hold2c 0 cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_hold2cp sp_hold2c vdd cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrop_hold2cn lp_hold2c 0 cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrop_hold2cp lp_hold2c vdd cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcip_hold2c sp_hold2c ln_hold2c sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsp_hold2c tp_hold2c bp_hold2c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp_hold2c tp_hold2c dp_hold2c sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstp_hold2cn sp_hold2c 0 tp_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp_hold2cp sp_hold2c vdd tp_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvp_hold2cn tp_hold2c vdd cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvp_hold2cp tp_hold2c 0 cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvp_hold2cn bp_hold2c vdd cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvp_hold2cp bp_hold2c 0 cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrp_hold2cn dp_hold2c 0 rp_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrp_hold2cp dp_hold2c vdd rp_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdop_hold2cn dp_hold2c 0 rn_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdop_hold2cp dp_hold2c vdd rn_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvp_hold2cn dp_hold2c vdd cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvp_hold2cp dp_hold2c 0 cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqp_hold2c 0 lp_hold2c 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
rdcn_hold2c sn_hold2c lp_hold2c 1g
xrsn_hold2cn sn_hold2c 0 cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn_hold2cp sn_hold2c vdd cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xron_hold2cn ln_hold2c 0 cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron_hold2cp ln_hold2c vdd cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcin_hold2c sn_hold2c lp_hold2c sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsn_hold2c tn_hold2c bn_hold2c sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn_hold2c tn_hold2c dn_hold2c sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xstn_hold2cn sn_hold2c 0 tn_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn_hold2cp sn_hold2c vdd tn_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtvn_hold2cn tn_hold2c vdd cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtvn_hold2cp tn_hold2c 0 cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbvn_hold2cn bn_hold2c vdd cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbvn_hold2cp bn_hold2c 0 cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrn_hold2cn dn_hold2c 0 rn_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrn_hold2cp dn_hold2c vdd rn_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdon_hold2cn dn_hold2c 0 rp_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdon_hold2cp dn_hold2c vdd rp_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdvn_hold2cn dn_hold2c vdd cm_hold2c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvn_hold2cp dn_hold2c 0 cm_hold2c vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xqn_hold2c 0 ln_hold2c 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bias cores, each feeding two configurations
xcore_int1d vdd 0 0 iref_int1d iref_hold1d bias_core
xcore_int2d vdd 0 0 iref_int2d iref_hold2d bias_core
xcore_int1c vdd 0 0 iref_int1c iref_hold1c bias_core
xcore_int2c vdd 0 0 iref_int2c iref_hold2c bias_core

.control
* operating point, then the voltage and the current run of the probe
set wr_singlescale
set wr_vecnames
op
let cm_out_int1d = (v(op_int1d) + v(on_int1d))/2
let vcm_int1d = v(cm_int1d)
let cm_out_hold1d = (v(op_hold1d) + v(on_hold1d))/2
let vcm_hold1d = v(cm_hold1d)
let cm_out_int2d = (v(op_int2d) + v(on_int2d))/2
let vcm_int2d = v(cm_int2d)
let cm_out_hold2d = (v(op_hold2d) + v(on_hold2d))/2
let vcm_hold2d = v(cm_hold2d)
let cm_out_int1c = (v(op_int1c) + v(on_int1c))/2
let vcm_int1c = v(cm_int1c)
let cm_out_hold1c = (v(op_hold1c) + v(on_hold1c))/2
let vcm_hold1c = v(cm_hold1c)
let cm_out_int2c = (v(op_int2c) + v(on_int2c))/2
let vcm_int2c = v(cm_int2c)
let cm_out_hold2c = (v(op_hold2c) + v(on_hold2c))/2
let vcm_hold2c = v(cm_hold2c)
wrdata ota_op.txt cm_out_int1d vcm_int1d cm_out_hold1d vcm_hold1d cm_out_int2d vcm_int2d cm_out_hold2d vcm_hold2d cm_out_int1c vcm_int1c cm_out_hold1c vcm_hold1c cm_out_int2c vcm_int2c cm_out_hold2c vcm_hold2c
ac dec 20 0.1 10g
let va = v(op_int1d) - v(on_int1d)
let vb = v(lp_int1d) - v(ln_int1d)
let va_re_int1d = real(va)
let va_im_int1d = imag(va)
let vb_re_int1d = real(vb)
let vb_im_int1d = imag(vb)
let va = v(op_hold1d) - v(on_hold1d)
let vb = v(lp_hold1d) - v(ln_hold1d)
let va_re_hold1d = real(va)
let va_im_hold1d = imag(va)
let vb_re_hold1d = real(vb)
let vb_im_hold1d = imag(vb)
let va = v(op_int2d) - v(on_int2d)
let vb = v(lp_int2d) - v(ln_int2d)
let va_re_int2d = real(va)
let va_im_int2d = imag(va)
let vb_re_int2d = real(vb)
let vb_im_int2d = imag(vb)
let va = v(op_hold2d) - v(on_hold2d)
let vb = v(lp_hold2d) - v(ln_hold2d)
let va_re_hold2d = real(va)
let va_im_hold2d = imag(va)
let vb_re_hold2d = real(vb)
let vb_im_hold2d = imag(vb)
let va = (v(op_int1c) + v(on_int1c))/2
let vb = (v(lp_int1c) + v(ln_int1c))/2
let va_re_int1c = real(va)
let va_im_int1c = imag(va)
let vb_re_int1c = real(vb)
let vb_im_int1c = imag(vb)
let va = (v(op_hold1c) + v(on_hold1c))/2
let vb = (v(lp_hold1c) + v(ln_hold1c))/2
let va_re_hold1c = real(va)
let va_im_hold1c = imag(va)
let vb_re_hold1c = real(vb)
let vb_im_hold1c = imag(vb)
let va = (v(op_int2c) + v(on_int2c))/2
let vb = (v(lp_int2c) + v(ln_int2c))/2
let va_re_int2c = real(va)
let va_im_int2c = imag(va)
let vb_re_int2c = real(vb)
let vb_im_int2c = imag(vb)
let va = (v(op_hold2c) + v(on_hold2c))/2
let vb = (v(lp_hold2c) + v(ln_hold2c))/2
let va_re_hold2c = real(va)
let va_im_hold2c = imag(va)
let vb_re_hold2c = real(vb)
let vb_im_hold2c = imag(vb)
wrdata tian_v.txt va_re_int1d va_im_int1d vb_re_int1d vb_im_int1d va_re_hold1d va_im_hold1d vb_re_hold1d vb_im_hold1d va_re_int2d va_im_int2d vb_re_int2d vb_im_int2d va_re_hold2d va_im_hold2d vb_re_hold2d vb_im_hold2d va_re_int1c va_im_int1c vb_re_int1c vb_im_int1c va_re_hold1c va_im_hold1c vb_re_hold1c vb_im_hold1c va_re_int2c va_im_int2c vb_re_int2c vb_im_int2c va_re_hold2c va_im_hold2c vb_re_hold2c vb_im_hold2c
alterparam kv=0
alterparam ki=1
reset
ac dec 20 0.1 10g
let ib = (-i(vpr_int1d) + i(vnr_int1d))/2
let ib_re_int1d = real(ib)
let ib_im_int1d = imag(ib)
let ib = (-i(vpr_hold1d) + i(vnr_hold1d))/2
let ib_re_hold1d = real(ib)
let ib_im_hold1d = imag(ib)
let ib = (-i(vpr_int2d) + i(vnr_int2d))/2
let ib_re_int2d = real(ib)
let ib_im_int2d = imag(ib)
let ib = (-i(vpr_hold2d) + i(vnr_hold2d))/2
let ib_re_hold2d = real(ib)
let ib_im_hold2d = imag(ib)
let ib = (-i(vpr_int1c) - i(vnr_int1c))/2
let ib_re_int1c = real(ib)
let ib_im_int1c = imag(ib)
let ib = (-i(vpr_hold1c) - i(vnr_hold1c))/2
let ib_re_hold1c = real(ib)
let ib_im_hold1c = imag(ib)
let ib = (-i(vpr_int2c) - i(vnr_int2c))/2
let ib_re_int2c = real(ib)
let ib_im_int2c = imag(ib)
let ib = (-i(vpr_hold2c) - i(vnr_hold2c))/2
let ib_re_hold2c = real(ib)
let ib_im_hold2c = imag(ib)
wrdata tian_i.txt ib_re_int1d ib_im_int1d ib_re_hold1d ib_im_hold1d ib_re_int2d ib_im_int2d ib_re_hold2d ib_im_hold2d ib_re_int1c ib_im_int1c ib_re_hold1c ib_im_hold1c ib_re_int2c ib_im_int2c ib_re_hold2c ib_im_hold2c
.endc

.end
