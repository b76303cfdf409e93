comparator decision time, threshold after each stored bit, reset and supply current

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* inputs through the second integrator's output resistance and load
* mode 1 plays the timed steps, mode 0 a stored-bit cycle and then a test cycle
vcm cm 0 0.9
vmode mode 0 1
vprev prev 0 0
vtest test 0 0
vtimed timed 0 pwl(0 0 520n 0 521n 0.5m 1020n 0.5m 1021n -0.5m 1520n -0.5m 1521n 0.5m
+ 2020n 0.5m 2021n -0.5m 2520n -0.5m 2521n 50m 3020n 50m 3021n -50m 3520n -50m 3521n 50m
+ 4020n 50m 4021n -50m)
bhalf half 0 v = v(mode) * v(timed)
+ + (1 - v(mode)) * 0.5 * (v(prev) + (v(test) - v(prev)) * min(max((time - 850n) / 1n, 0), 1))
binps inps 0 v = v(cm) + v(half)
binns inns 0 v = v(cm) - v(half)
rinp inps inp 2k
rinn inns inn 2k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1

* clock and reset with real edges through a source resistance
vclks clks 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clks clk 1k
vrsts rsts 0 pwl(0 {vdd} 400n {vdd} 401n 0)
rrst rsts rst 1k

xdut vdd 0 inp inn clk rst y yb ready fosca_comparator

* four dac select gates on each output, and the output pin on y
xsely1 vddl 0 y p1 sy1 fosca_nand2
xsely2 vddl 0 y p1 sy2 fosca_nand2
xsely3 vddl 0 y p1 sy3 fosca_nand2
xsely4 vddl 0 y p1 sy4 fosca_nand2
xselyb1 vddl 0 yb p1 syb1 fosca_nand2
xselyb2 vddl 0 yb p1 syb2 fosca_nand2
xselyb3 vddl 0 yb p1 syb3 fosca_nand2
xselyb4 vddl 0 yb p1 syb4 fosca_nand2
vp1 p1 0 {vdd}
cpin y 0 50f

.control
save v(vdd) v(clk) v(y) v(yb) v(ready) v(inp) v(inn) i(vdd)
tran 0.1n 4.6u
let half = v(vdd)[0] / 2
set half = "$&half"

* reset holds y low and ready low through a full clock pulse
meas tran reset_y max v(y) from=50n to=390n
meas tran reset_ready max v(ready) from=50n to=390n
meas tran reset_yb min v(yb) from=50n to=390n

* decision for 1 mV, clock 50% to output 50%
meas tran t_rise trig v(clk) val=$half rise=2 targ v(y) val=$half rise=1
meas tran t_fall trig v(clk) val=$half rise=3 targ v(y) val=$half fall=1
meas tran t_ready_rise trig v(clk) val=$half rise=2 targ v(ready) val=$half rise=1
meas tran t_ready_fall trig v(clk) val=$half rise=3 targ v(ready) val=$half rise=2
meas tran t_ready_drop trig v(clk) val=$half fall=2 targ v(ready) val=$half fall=1
let decide_rise_ns = t_rise * 1e9
let decide_fall_ns = t_fall * 1e9
let ready_after_rise_ns = t_ready_rise * 1e9
let ready_after_fall_ns = t_ready_fall * 1e9
let ready_drop_ns = t_ready_drop * 1e9

* kickback on the differential input within the decision
let vdiff = v(inp) - v(inn)
meas tran kick_max max vdiff from=600n to=650n
meas tran kick_min min vdiff from=600n to=650n
let kickback_mv = 1000 * (kick_max - kick_min)

* supply current over four clocks of full-swing decisions
meas tran i_avg avg i(vdd) from=2600n to=4600n
let idd_ua = -1e6 * i_avg

echo "reset_y_max_v = $&reset_y"
echo "reset_yb_min_v = $&reset_yb"
echo "reset_ready_max_v = $&reset_ready"
* An offset above 1 mV (mismatch samples) moves the flip to a later clock, so
* a time of more than 50 ns is printed as nan.
foreach figure decide_rise_ns decide_fall_ns ready_after_rise_ns ready_after_fall_ns
  let value = $figure
  if value < 50
    echo "$figure = $&value"
  else
    echo "$figure = nan"
  end
end
echo "ready_drop_ns = $&ready_drop_ns"
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"

* threshold after each stored bit, by bisection over +-20 mV to 2.4 uV
* A threshold at either end of the range, or a wrong stored bit, is printed as nan.
* The 0.1 ns step holds the threshold within 0.14 mV of a 0.02 ns run (fast, -40 C),
* where a 1 ns step errs by 0.8 mV at the slow corner.
alter vmode dc = 0
foreach bit 1 0
  set stored = 1
  set low = -0.02
  set high = 0.02
  if $bit = 1
    alter vprev dc = 0.05
  else
    alter vprev dc = -0.05
  end
  repeat 14
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vtest dc = $middle
    tran 0.1n 1.3u
    meas tran y_stored find v(y) at=840n
    meas tran y_test find v(y) at=1.29u
    if $bit = 1 & y_stored < $half
      set stored = 0
    end
    if $bit = 0 & y_stored > $half
      set stored = 0
    end
    if y_test > $half
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset = 500 * ($low + $high)
  set offset_after_$bit = "$&offset"
  if $low < -0.0199 | $high > 0.0199 | $stored = 0
    set offset_after_$bit = nan
  end
end
echo "offset_after_one_mv = $offset_after_1"
echo "offset_after_zero_mv = $offset_after_0"
.endc
.end
