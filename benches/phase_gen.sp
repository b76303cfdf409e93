phase generator with the comparator, switch loads, wake-up and power-down

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}

* clock and power-down through a source resistance, 1 ns edges
* pd is released at 320 ns, pulsed for 100 ns in phase 1, held from phase 2 on,
* and released again 10 ns before a rising edge
vclks clks 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clks clk 1k
vpds pds 0 pwl(0 {vdd} 320n {vdd} 321n 0 3720n 0 3721n {vdd} 3820n {vdd} 3821n 0
+ 5450n 0 5451n {vdd} 6590n {vdd} 6591n 0)
rpd pds pd 1k

xdut vdd 0 clk pd ready p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb full1 full2 cclk rst rstb run
+ fosca_phase_gen

* comparator with an input that alternates each clock
vcm cm 0 0.9
vdiff dm 0 pulse(-0.025 0.025 50n 1n 1n 499n 1000n)
binps inps 0 v = v(cm) + v(dm)
binns inns 0 v = v(cm) - v(dm)
rinp inps inp 2k
rinn inns inn 2k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1
xcmp vddc 0 inp inn cclk rst y yb ready fosca_comparator
cpin y 0 50f

* eight transmission gates on each phase pair, held at 0.78 V
vmid mids 0 0.78
rmid mids mid 100
xlp1n mid p1 mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1p mid p1b mid vddl sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 m=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlp1dn mid p1d mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1dp mid p1db mid vddl sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 m=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlp2n mid p2 mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2p mid p2b mid vddl sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 m=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlp2dn mid p2d mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2dp mid p2db mid vddl sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 m=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlp1rn mid p1r mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1rp mid p1rb mid vddl sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 m=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlrstn mid rst mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrstp mid rstb mid vddl sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 m=8 ad=4.06 as=4.06 pd=28.58 ps=28.58

* bias-branch select inputs and the run pin
xlfull1 vddl 0 full1 nfull1 fosca_inv
xlfull1b vddl 0 full1 nfull1b fosca_inv
xlfull2 vddl 0 full2 nfull2 fosca_inv
xlfull2b vddl 0 full2 nfull2b fosca_inv
crun run 0 50f

.control
save v(vdd) v(clk) v(pd) v(ready) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
+ v(p1r) v(p1rb) v(full1) v(full2) v(cclk) v(rst) v(rstb) v(run) i(vdd)
tran 0.1n 7.7u
let half = v(vdd)[0] / 2
set half = "$&half"
let low10 = v(vdd)[0] / 10
set low10 = "$&low10"
let high90 = v(vdd)[0] * 0.9
set high90 = "$&high90"

* steady cycle, clk falls at 2850 ns and rises at 3100 ns
meas tran t_p1_fall when v(p1)=$half fall=1 td=2.8u
meas tran t_p1b_rise when v(p1b)=$half rise=1 td=2.8u
meas tran t_p1d_fall when v(p1d)=$half fall=1 td=2.8u
meas tran t_p1db_rise when v(p1db)=$half rise=1 td=2.8u
meas tran t_cclk_rise when v(cclk)=$half rise=1 td=2.8u
meas tran t_ready_rise when v(ready)=$half rise=1 td=2.8u
meas tran t_p2_rise when v(p2)=$half rise=1 td=2.8u
meas tran t_p2b_fall when v(p2b)=$half fall=1 td=2.8u
meas tran t_p2d_rise when v(p2d)=$half rise=1 td=2.8u
meas tran t_p2db_fall when v(p2db)=$half fall=1 td=2.8u
meas tran t_p2_fall when v(p2)=$half fall=1 td=3.05u
meas tran t_p2b_rise when v(p2b)=$half rise=1 td=3.05u
meas tran t_p2d_fall when v(p2d)=$half fall=1 td=3.05u
meas tran t_p2db_rise when v(p2db)=$half rise=1 td=3.05u
meas tran t_cclk_fall when v(cclk)=$half fall=1 td=3.05u
meas tran t_ready_fall when v(ready)=$half fall=1 td=3.05u
meas tran t_p1_rise when v(p1)=$half rise=1 td=3.05u
meas tran t_p1b_fall when v(p1b)=$half fall=1 td=3.05u
meas tran t_p1d_rise when v(p1d)=$half rise=1 td=3.05u
meas tran t_p1db_fall when v(p1db)=$half fall=1 td=3.05u

* non-overlap, each line of a pair at 50%
let gap_p1d_p2_ns = 1e9 * (min(t_p2_rise, t_p2b_fall) - max(t_p1d_fall, t_p1db_rise))
let gap_p2d_p1_ns = 1e9 * (min(t_p1_rise, t_p1b_fall) - max(t_p2d_fall, t_p2db_rise))
let lag_p1d_fall_ns = 1e9 * (min(t_p1d_fall, t_p1db_rise) - max(t_p1_fall, t_p1b_rise))
let lag_p2d_fall_ns = 1e9 * (min(t_p2d_fall, t_p2db_rise) - max(t_p2_fall, t_p2b_rise))
let lag_p1d_rise_ns = 1e9 * (t_p1d_rise - t_p1_rise)
let lag_p2d_rise_ns = 1e9 * (t_p2d_rise - t_p2_rise)
let cclk_after_p1d_ns = 1e9 * (t_cclk_rise - t_p1d_fall)
let cclk_fall_before_p1_ns = 1e9 * (t_p1_rise - t_cclk_fall)
let cclk_fall_after_p2d_ns = 1e9 * (t_cclk_fall - t_p2d_fall)
let ready_after_cclk_ns = 1e9 * (t_ready_rise - t_cclk_rise)
let p2d_after_ready_ns = 1e9 * (t_p2d_rise - t_ready_rise)
let p2d_after_p2_ns = 1e9 * (t_p2d_rise - t_p2_rise)
let p2d_fall_before_ready_ns = 1e9 * (t_ready_fall - t_p2d_fall)
echo "gap_p1d_p2_ns = $&gap_p1d_p2_ns"
echo "gap_p2d_p1_ns = $&gap_p2d_p1_ns"
echo "lag_p1d_fall_ns = $&lag_p1d_fall_ns"
echo "lag_p2d_fall_ns = $&lag_p2d_fall_ns"
echo "lag_p1d_rise_ns = $&lag_p1d_rise_ns"
echo "lag_p2d_rise_ns = $&lag_p2d_rise_ns"
echo "cclk_after_p1d_ns = $&cclk_after_p1d_ns"
echo "cclk_fall_before_p1_ns = $&cclk_fall_before_p1_ns"
echo "cclk_fall_after_p2d_ns = $&cclk_fall_after_p2d_ns"
echo "ready_after_cclk_ns = $&ready_after_cclk_ns"
echo "p2d_after_ready_ns = $&p2d_after_ready_ns"
echo "p2d_after_p2_ns = $&p2d_after_p2_ns"
echo "p2d_fall_before_ready_ns = $&p2d_fall_before_ready_ns"

* bias phases and cmfb precharge against the phase that sets them
meas tran t_full1_rise when v(full1)=$half rise=1 td=2.8u
meas tran t_full2_fall when v(full2)=$half fall=1 td=2.8u
meas tran t_p1r_fall when v(p1r)=$half fall=1 td=2.8u
meas tran t_full1_fall when v(full1)=$half fall=1 td=3.05u
meas tran t_full2_rise when v(full2)=$half rise=1 td=3.05u
meas tran t_p1r_rise when v(p1r)=$half rise=1 td=3.05u
let full1_skew_ns = 1e9 * max(abs(t_full1_rise - t_p1_fall), abs(t_full1_fall - t_p1_rise))
let full2_skew_ns = 1e9 * max(abs(t_full2_rise - t_p2_fall), abs(t_full2_fall - t_p2_rise))
let p1r_skew_ns = 1e9 * max(abs(t_p1r_rise - t_p1_rise), abs(t_p1r_fall - t_p1_fall))
echo "full1_skew_ns = $&full1_skew_ns"
echo "full2_skew_ns = $&full2_skew_ns"
echo "p1r_skew_ns = $&p1r_skew_ns"

* slowest 10-90% edge of the switch lines over the steady cycle
let edge_max = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb
  meas tran t_up trig v($line) val=$low10 rise=1 td=2.8u targ v($line) val=$high90 rise=1 td=2.8u
  meas tran t_down trig v($line) val=$high90 fall=1 td=2.8u targ v($line) val=$low10 fall=1 td=2.8u
  let edge_max = max(edge_max, max(t_up, t_down))
end
let edge_max_ns = 1e9 * edge_max
echo "edge_max_ns = $&edge_max_ns"

* wake-up, clock edges from release to run rising after the first and the late release
meas tran t_release when v(pd)=$half fall=1
meas tran t_run when v(run)=$half rise=1
meas tran t_rst_fall when v(rst)=$half fall=1
meas tran t_first_p1 when v(p1)=$half rise=1
meas tran t_release_late when v(pd)=$half fall=3
meas tran t_run_late when v(run)=$half rise=3
let edges = 0
let edges_late = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran t_edge when v(clk)=$half rise=$k
  if t_edge > t_release & t_edge < t_run
    let edges = edges + 1
  end
  if t_edge > t_release_late & t_edge < t_run_late
    let edges_late = edges_late + 1
  end
end
meas tran t_first_p1d_fall when v(p1d)=$half fall=1
meas tran t_first_cclk when v(cclk)=$half rise=1
meas tran wake_cclk_max max v(cclk) from=$&t_run to=$&t_first_p1d_fall
let first_cclk_after_p1d_ns = 1e9 * (t_first_cclk - t_first_p1d_fall)
let run_delay_us = 1e6 * (t_run - t_release)
let run_delay_late_us = 1e6 * (t_run_late - t_release_late)
let p1_after_rst_ns = 1e9 * (t_first_p1 - t_rst_fall)
echo "run_edges = $&edges"
echo "run_delay_us = $&run_delay_us"
echo "run_edges_late = $&edges_late"
echo "run_delay_late_us = $&run_delay_late_us"
echo "p1_after_rst_ns = $&p1_after_rst_ns"
echo "first_cclk_after_p1d_ns = $&first_cclk_after_p1d_ns"
echo "wake_cclk_max_v = $&wake_cclk_max"

* power-down in phase 1 (100 ns pulse) and in phase 2
meas tran t_pd1 when v(pd)=$half rise=1
meas tran t_run_off1 when v(run)=$half fall=1
meas tran t_p1_off1 when v(p1)=$half fall=1 td=3.7u
meas tran t_p1d_off1 when v(p1d)=$half fall=1 td=3.7u
meas tran t_pd2 when v(pd)=$half rise=2
meas tran t_run_off2 when v(run)=$half fall=2
meas tran t_p2_off2 when v(p2)=$half fall=1 td=5.4u
meas tran t_p2d_off2 when v(p2d)=$half fall=1 td=5.4u
meas tran t_cclk_off2 when v(cclk)=$half fall=1 td=5.4u
meas tran t_run2 when v(run)=$half rise=2
let pd_pulse_run_fall_ns = 1e9 * (t_run_off1 - t_pd1)
let pd_pulse_phases_low_ns = 1e9 * (max(t_p1_off1, t_p1d_off1) - t_pd1)
let pd_pulse_run_delay_us = 1e6 * (t_run2 - t_pd1 - 100n)
let pd_run_fall_ns = 1e9 * (t_run_off2 - t_pd2)
let pd_phases_low_ns = 1e9 * (max(t_p2_off2, max(t_p2d_off2, t_cclk_off2)) - t_pd2)
echo "pd_pulse_run_fall_ns = $&pd_pulse_run_fall_ns"
echo "pd_pulse_phases_low_ns = $&pd_pulse_phases_low_ns"
echo "pd_pulse_run_delay_us = $&pd_pulse_run_delay_us"
echo "pd_run_fall_ns = $&pd_run_fall_ns"
echo "pd_phases_low_ns = $&pd_phases_low_ns"

* held levels while powered down
let held_max = 0
foreach line p1 p1d p2 p2d cclk rstb run
  meas tran v_held max v($line) from=5.7u to=6.4u
  let held_max = max(held_max, v_held)
end
let held_min = v(vdd)[0]
foreach line rst p1r full1 full2
  meas tran v_held min v($line) from=5.7u to=6.4u
  let held_min = min(held_min, v_held)
end
echo "pd_held_low_max_v = $&held_max"
echo "pd_held_high_min_v = $&held_min"

* supply current over four running clocks with the switch loads, then powered down
meas tran i_run avg i(vdd) from=1.6u to=3.6u
meas tran i_pd avg i(vdd) from=5.9u to=6.4u
let idd_ua = -1e6 * i_run
let idd_pd_na = -1e9 * i_pd
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
