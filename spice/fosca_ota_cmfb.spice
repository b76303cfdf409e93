* switched-capacitor common-mode feedback of the ota

.subckt fosca_ota_tgate a b vdd vss on off
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fosca_ota_tgate

.subckt fosca_ota_cmfb vdd vss outp outn cmfb vcm vrep pre preb xfer xferb rst rstb

* sensing capacitors
xccp cmfb outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn cmfb outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh capacitors, precharged to vcm - vrep
xcrp rcp rop sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn rcn ron sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xprop rop vcm vdd vss pre preb fosca_ota_tgate
xpron ron vcm vdd vss pre preb fosca_ota_tgate
xprcp rcp vrep vdd vss pre preb fosca_ota_tgate
xprcn rcn vrep vdd vss pre preb fosca_ota_tgate
xxfop rop outp vdd vss xfer xferb fosca_ota_tgate
xxfon ron outn vdd vss xfer xferb fosca_ota_tgate
xxfcp rcp cmfb vdd vss xfer xferb fosca_ota_tgate
xxfcn rcn cmfb vdd vss xfer xferb fosca_ota_tgate

* reset holds the control node at the replica level
xrst cmfb vrep vdd vss rst rstb fosca_ota_tgate
.ends fosca_ota_cmfb
