* ota_ac: loop gain of the ota in both integrators by Tian's method, written by benches/ota_ac.py

.include ../spice/fosca_ota.spice
.include ../spice/fosca_integrator1.spice
.include ../spice/fosca_integrator2.spice

* Every configuration holds one ota with its own bias branch and, as its load, the
* integrators' own switch and capacitor networks with their phases held by DC levels.
* The probe (vpr, vnr in series, ipr, inr into the ota side) breaks both outputs. The cmfb
* loop closes inside the ota, so the common-mode configurations hold its amplifier and cmfb
* network as two parts with the probe between them.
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
xb_int1d vdd 0 iref_int1d 0 vdd vbn_int1d vbp_int1d vcasn_int1d vcasp_int1d vrep_int1d en_int1d enb_int1d fosca_bias_branch
xo_int1d vdd 0 sp_int1d sn_int1d op_int1d on_int1d cmfb_int1d cm_int1d 0 vdd vdd 0 0 vdd vbn_int1d vbp_int1d vcasn_int1d vcasp_int1d vrep_int1d en_int1d enb_int1d fosca_ota
vpr_int1d lp_int1d op_int1d dc 0 ac {kv}
vnr_int1d ln_int1d on_int1d dc 0 ac {-1*kv}
ipr_int1d 0 op_int1d dc 0 ac {ki}
inr_int1d 0 on_int1d dc 0 ac {-1*ki}
bcs_int1d cs_int1d 0 v = v(vrep_int1d) + 100*((v(lp_int1d) + v(ln_int1d))/2 - v(cm_int1d) - dcm)
rcs_int1d cs_int1d cmfb_int1d 1g
rdcp_int1d sp_int1d ln_int1d 1g
rdcn_int1d sn_int1d lp_int1d 1g
xn1_int1d vdd 0 cm_int1d cm_int1d rp_int1d rn_int1d cm_int1d vdd 0 ln_int1d lp_int1d sp_int1d sn_int1d 0 vdd 0 vdd vdd 0 vdd 0 0 vdd fosca_integrator1_network
xn2_int1d vdd 0 ln_int1d lp_int1d rp_int1d rn_int1d cm_int1d vdd 0 qp_int1d qn_int1d tp_int1d tn_int1d 0 vdd 0 vdd vdd 0 vdd 0 0 vdd fosca_integrator2_network
rqp_int1d qp_int1d cm_int1d 1g
rqn_int1d qn_int1d cm_int1d 1g
rtp_int1d tp_int1d cm_int1d 1g
rtn_int1d tn_int1d cm_int1d 1g

* first ota holding, phase 1, floor bias, differential probe
vcm_hold1d vcms_hold1d 0 {vcm}
rcm_hold1d vcms_hold1d cm_hold1d 100
vrp_hold1d rps_hold1d 0 1.35
rrp_hold1d rps_hold1d rp_hold1d 100
vrn_hold1d rns_hold1d 0 0.45
rrn_hold1d rns_hold1d rn_hold1d 100
xb_hold1d vdd 0 iref_hold1d 0 0 vbn_hold1d vbp_hold1d vcasn_hold1d vcasp_hold1d vrep_hold1d en_hold1d enb_hold1d fosca_bias_branch
xo_hold1d vdd 0 sp_hold1d sn_hold1d op_hold1d on_hold1d cmfb_hold1d cm_hold1d vdd 0 0 vdd 0 vdd vbn_hold1d vbp_hold1d vcasn_hold1d vcasp_hold1d vrep_hold1d en_hold1d enb_hold1d fosca_ota
vpr_hold1d lp_hold1d op_hold1d dc 0 ac {kv}
vnr_hold1d ln_hold1d on_hold1d dc 0 ac {-1*kv}
ipr_hold1d 0 op_hold1d dc 0 ac {ki}
inr_hold1d 0 on_hold1d dc 0 ac {-1*ki}
bcs_hold1d cs_hold1d 0 v = v(vrep_hold1d) + 100*((v(lp_hold1d) + v(ln_hold1d))/2 - v(cm_hold1d) - dcm)
rcs_hold1d cs_hold1d cmfb_hold1d 1g
rdcp_hold1d sp_hold1d ln_hold1d 1g
rdcn_hold1d sn_hold1d lp_hold1d 1g
xn1_hold1d vdd 0 cm_hold1d cm_hold1d rp_hold1d rn_hold1d cm_hold1d vdd 0 ln_hold1d lp_hold1d sp_hold1d sn_hold1d vdd 0 vdd 0 0 vdd 0 vdd 0 vdd fosca_integrator1_network
xn2_hold1d vdd 0 ln_hold1d lp_hold1d rp_hold1d rn_hold1d cm_hold1d vdd 0 qp_hold1d qn_hold1d tp_hold1d tn_hold1d vdd 0 vdd 0 0 vdd 0 vdd 0 vdd fosca_integrator2_network
rqp_hold1d qp_hold1d cm_hold1d 1g
rqn_hold1d qn_hold1d cm_hold1d 1g
rtp_hold1d tp_hold1d cm_hold1d 1g
rtn_hold1d tn_hold1d cm_hold1d 1g

* second ota integrating, phase 1, full bias, differential probe
vcm_int2d vcms_int2d 0 {vcm}
rcm_int2d vcms_int2d cm_int2d 100
vrp_int2d rps_int2d 0 1.35
rrp_int2d rps_int2d rp_int2d 100
vrn_int2d rns_int2d 0 0.45
rrn_int2d rns_int2d rn_int2d 100
xb_int2d vdd 0 iref_int2d 0 vdd vbn_int2d vbp_int2d vcasn_int2d vcasp_int2d vrep_int2d en_int2d enb_int2d fosca_bias_branch
xo_int2d vdd 0 sp_int2d sn_int2d op_int2d on_int2d cmfb_int2d cm_int2d vdd 0 0 vdd 0 vdd vbn_int2d vbp_int2d vcasn_int2d vcasp_int2d vrep_int2d en_int2d enb_int2d fosca_ota
vpr_int2d lp_int2d op_int2d dc 0 ac {kv}
vnr_int2d ln_int2d on_int2d dc 0 ac {-1*kv}
ipr_int2d 0 op_int2d dc 0 ac {ki}
inr_int2d 0 on_int2d dc 0 ac {-1*ki}
bcs_int2d cs_int2d 0 v = v(vrep_int2d) + 100*((v(lp_int2d) + v(ln_int2d))/2 - v(cm_int2d) - dcm)
rcs_int2d cs_int2d cmfb_int2d 1g
rdcp_int2d sp_int2d ln_int2d 1g
rdcn_int2d sn_int2d lp_int2d 1g
xn2_int2d vdd 0 cm_int2d cm_int2d rp_int2d rn_int2d cm_int2d vdd 0 ln_int2d lp_int2d sp_int2d sn_int2d vdd 0 vdd 0 0 vdd 0 vdd 0 vdd fosca_integrator2_network
xq_int2d vdd 0 ln_int2d lp_int2d 0 vdd qy_int2d qyb_int2d qr_int2d fosca_comparator

* second ota holding, phase 2, floor bias, differential probe
vcm_hold2d vcms_hold2d 0 {vcm}
rcm_hold2d vcms_hold2d cm_hold2d 100
vrp_hold2d rps_hold2d 0 1.35
rrp_hold2d rps_hold2d rp_hold2d 100
vrn_hold2d rns_hold2d 0 0.45
rrn_hold2d rns_hold2d rn_hold2d 100
xb_hold2d vdd 0 iref_hold2d 0 0 vbn_hold2d vbp_hold2d vcasn_hold2d vcasp_hold2d vrep_hold2d en_hold2d enb_hold2d fosca_bias_branch
xo_hold2d vdd 0 sp_hold2d sn_hold2d op_hold2d on_hold2d cmfb_hold2d cm_hold2d 0 vdd vdd 0 0 vdd vbn_hold2d vbp_hold2d vcasn_hold2d vcasp_hold2d vrep_hold2d en_hold2d enb_hold2d fosca_ota
vpr_hold2d lp_hold2d op_hold2d dc 0 ac {kv}
vnr_hold2d ln_hold2d on_hold2d dc 0 ac {-1*kv}
ipr_hold2d 0 op_hold2d dc 0 ac {ki}
inr_hold2d 0 on_hold2d dc 0 ac {-1*ki}
bcs_hold2d cs_hold2d 0 v = v(vrep_hold2d) + 100*((v(lp_hold2d) + v(ln_hold2d))/2 - v(cm_hold2d) - dcm)
rcs_hold2d cs_hold2d cmfb_hold2d 1g
rdcp_hold2d sp_hold2d ln_hold2d 1g
rdcn_hold2d sn_hold2d lp_hold2d 1g
xn2_hold2d vdd 0 cm_hold2d cm_hold2d rp_hold2d rn_hold2d cm_hold2d vdd 0 ln_hold2d lp_hold2d sp_hold2d sn_hold2d 0 vdd 0 vdd vdd 0 vdd 0 0 vdd fosca_integrator2_network
xq_hold2d vdd 0 ln_hold2d lp_hold2d 0 vdd qy_hold2d qyb_hold2d qr_hold2d fosca_comparator

* first ota integrating, phase 2, full bias, common-mode probe
vcm_int1c vcms_int1c 0 {vcm}
rcm_int1c vcms_int1c cm_int1c 100
vrp_int1c rps_int1c 0 1.35
rrp_int1c rps_int1c rp_int1c 100
vrn_int1c rns_int1c 0 0.45
rrn_int1c rns_int1c rn_int1c 100
xb_int1c vdd 0 iref_int1c 0 vdd vbn_int1c vbp_int1c vcasn_int1c vcasp_int1c vrep_int1c en_int1c enb_int1c fosca_bias_branch
xa_int1c vdd 0 sp_int1c sn_int1c op_int1c on_int1c cmfb_int1c vbn_int1c vbp_int1c vcasn_int1c vcasp_int1c en_int1c enb_int1c fosca_ota_amp
xc_int1c vdd 0 lp_int1c ln_int1c cmfb_int1c cm_int1c vrep_int1c 0 vdd vdd 0 0 vdd fosca_ota_cmfb
vpr_int1c lp_int1c op_int1c dc 0 ac {kv}
vnr_int1c ln_int1c on_int1c dc 0 ac {1*kv}
ipr_int1c 0 op_int1c dc 0 ac {ki}
inr_int1c 0 on_int1c dc 0 ac {1*ki}
bcs_int1c cs_int1c 0 v = v(vrep_int1c) + 100*((v(lp_int1c) + v(ln_int1c))/2 - v(cm_int1c) - dcm)
rcs_int1c cs_int1c cmfb_int1c 1g
rdcp_int1c sp_int1c ln_int1c 1g
rdcn_int1c sn_int1c lp_int1c 1g
xn1_int1c vdd 0 cm_int1c cm_int1c rp_int1c rn_int1c cm_int1c vdd 0 ln_int1c lp_int1c sp_int1c sn_int1c 0 vdd 0 vdd vdd 0 vdd 0 0 vdd fosca_integrator1_network
xn2_int1c vdd 0 ln_int1c lp_int1c rp_int1c rn_int1c cm_int1c vdd 0 qp_int1c qn_int1c tp_int1c tn_int1c 0 vdd 0 vdd vdd 0 vdd 0 0 vdd fosca_integrator2_network
rqp_int1c qp_int1c cm_int1c 1g
rqn_int1c qn_int1c cm_int1c 1g
rtp_int1c tp_int1c cm_int1c 1g
rtn_int1c tn_int1c cm_int1c 1g

* first ota holding, phase 1, floor bias, common-mode probe
vcm_hold1c vcms_hold1c 0 {vcm}
rcm_hold1c vcms_hold1c cm_hold1c 100
vrp_hold1c rps_hold1c 0 1.35
rrp_hold1c rps_hold1c rp_hold1c 100
vrn_hold1c rns_hold1c 0 0.45
rrn_hold1c rns_hold1c rn_hold1c 100
xb_hold1c vdd 0 iref_hold1c 0 0 vbn_hold1c vbp_hold1c vcasn_hold1c vcasp_hold1c vrep_hold1c en_hold1c enb_hold1c fosca_bias_branch
xa_hold1c vdd 0 sp_hold1c sn_hold1c op_hold1c on_hold1c cmfb_hold1c vbn_hold1c vbp_hold1c vcasn_hold1c vcasp_hold1c en_hold1c enb_hold1c fosca_ota_amp
xc_hold1c vdd 0 lp_hold1c ln_hold1c cmfb_hold1c cm_hold1c vrep_hold1c vdd 0 0 vdd 0 vdd fosca_ota_cmfb
vpr_hold1c lp_hold1c op_hold1c dc 0 ac {kv}
vnr_hold1c ln_hold1c on_hold1c dc 0 ac {1*kv}
ipr_hold1c 0 op_hold1c dc 0 ac {ki}
inr_hold1c 0 on_hold1c dc 0 ac {1*ki}
bcs_hold1c cs_hold1c 0 v = v(vrep_hold1c) + 100*((v(lp_hold1c) + v(ln_hold1c))/2 - v(cm_hold1c) - dcm)
rcs_hold1c cs_hold1c cmfb_hold1c 1g
rdcp_hold1c sp_hold1c ln_hold1c 1g
rdcn_hold1c sn_hold1c lp_hold1c 1g
xn1_hold1c vdd 0 cm_hold1c cm_hold1c rp_hold1c rn_hold1c cm_hold1c vdd 0 ln_hold1c lp_hold1c sp_hold1c sn_hold1c vdd 0 vdd 0 0 vdd 0 vdd 0 vdd fosca_integrator1_network
xn2_hold1c vdd 0 ln_hold1c lp_hold1c rp_hold1c rn_hold1c cm_hold1c vdd 0 qp_hold1c qn_hold1c tp_hold1c tn_hold1c vdd 0 vdd 0 0 vdd 0 vdd 0 vdd fosca_integrator2_network
rqp_hold1c qp_hold1c cm_hold1c 1g
rqn_hold1c qn_hold1c cm_hold1c 1g
rtp_hold1c tp_hold1c cm_hold1c 1g
rtn_hold1c tn_hold1c cm_hold1c 1g

* second ota integrating, phase 1, full bias, common-mode probe
vcm_int2c vcms_int2c 0 {vcm}
rcm_int2c vcms_int2c cm_int2c 100
vrp_int2c rps_int2c 0 1.35
rrp_int2c rps_int2c rp_int2c 100
vrn_int2c rns_int2c 0 0.45
rrn_int2c rns_int2c rn_int2c 100
xb_int2c vdd 0 iref_int2c 0 vdd vbn_int2c vbp_int2c vcasn_int2c vcasp_int2c vrep_int2c en_int2c enb_int2c fosca_bias_branch
xa_int2c vdd 0 sp_int2c sn_int2c op_int2c on_int2c cmfb_int2c vbn_int2c vbp_int2c vcasn_int2c vcasp_int2c en_int2c enb_int2c fosca_ota_amp
xc_int2c vdd 0 lp_int2c ln_int2c cmfb_int2c cm_int2c vrep_int2c vdd 0 0 vdd 0 vdd fosca_ota_cmfb
vpr_int2c lp_int2c op_int2c dc 0 ac {kv}
vnr_int2c ln_int2c on_int2c dc 0 ac {1*kv}
ipr_int2c 0 op_int2c dc 0 ac {ki}
inr_int2c 0 on_int2c dc 0 ac {1*ki}
bcs_int2c cs_int2c 0 v = v(vrep_int2c) + 100*((v(lp_int2c) + v(ln_int2c))/2 - v(cm_int2c) - dcm)
rcs_int2c cs_int2c cmfb_int2c 1g
rdcp_int2c sp_int2c ln_int2c 1g
rdcn_int2c sn_int2c lp_int2c 1g
xn2_int2c vdd 0 cm_int2c cm_int2c rp_int2c rn_int2c cm_int2c vdd 0 ln_int2c lp_int2c sp_int2c sn_int2c vdd 0 vdd 0 0 vdd 0 vdd 0 vdd fosca_integrator2_network
xq_int2c vdd 0 ln_int2c lp_int2c 0 vdd qy_int2c qyb_int2c qr_int2c fosca_comparator

* second ota holding, phase 2, floor bias, common-mode probe
vcm_hold2c vcms_hold2c 0 {vcm}
rcm_hold2c vcms_hold2c cm_hold2c 100
vrp_hold2c rps_hold2c 0 1.35
rrp_hold2c rps_hold2c rp_hold2c 100
vrn_hold2c rns_hold2c 0 0.45
rrn_hold2c rns_hold2c rn_hold2c 100
xb_hold2c vdd 0 iref_hold2c 0 0 vbn_hold2c vbp_hold2c vcasn_hold2c vcasp_hold2c vrep_hold2c en_hold2c enb_hold2c fosca_bias_branch
xa_hold2c vdd 0 sp_hold2c sn_hold2c op_hold2c on_hold2c cmfb_hold2c vbn_hold2c vbp_hold2c vcasn_hold2c vcasp_hold2c en_hold2c enb_hold2c fosca_ota_amp
xc_hold2c vdd 0 lp_hold2c ln_hold2c cmfb_hold2c cm_hold2c vrep_hold2c 0 vdd vdd 0 0 vdd fosca_ota_cmfb
vpr_hold2c lp_hold2c op_hold2c dc 0 ac {kv}
vnr_hold2c ln_hold2c on_hold2c dc 0 ac {1*kv}
ipr_hold2c 0 op_hold2c dc 0 ac {ki}
inr_hold2c 0 on_hold2c dc 0 ac {1*ki}
bcs_hold2c cs_hold2c 0 v = v(vrep_hold2c) + 100*((v(lp_hold2c) + v(ln_hold2c))/2 - v(cm_hold2c) - dcm)
rcs_hold2c cs_hold2c cmfb_hold2c 1g
rdcp_hold2c sp_hold2c ln_hold2c 1g
rdcn_hold2c sn_hold2c lp_hold2c 1g
xn2_hold2c vdd 0 cm_hold2c cm_hold2c rp_hold2c rn_hold2c cm_hold2c vdd 0 ln_hold2c lp_hold2c sp_hold2c sn_hold2c 0 vdd 0 vdd vdd 0 vdd 0 0 vdd fosca_integrator2_network
xq_hold2c vdd 0 ln_hold2c lp_hold2c 0 vdd qy_hold2c qyb_hold2c qr_hold2c fosca_comparator

* bias cores, each feeding one configuration of either ota
xcore_int1d vdd 0 0 iref_int1d iref_int2d fosca_bias_core
xcore_hold1d vdd 0 0 iref_hold1d iref_hold2d fosca_bias_core
xcore_int1c vdd 0 0 iref_int1c iref_int2c fosca_bias_core
xcore_hold1c vdd 0 0 iref_hold1c iref_hold2c fosca_bias_core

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
