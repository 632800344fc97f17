vwindow bench: trip points on a slow vctrl ramp up and down, delay from a step to each rail, current, load on vctrl
.param tsettle=5u tramp=50u

* supplies, the cell on its own so that its current is read alone
Vdd vdd 0 {vdd}
Vss vss 0 0

* vctrl: settle mid-window, ramp at 1 V per tramp up to vdd, down to 0 and back to
* mid-window, then step to each rail and back with 1 ns edges
Vctrl vctrl 0 dc 0.925 ac 1 pwl(0 0.925 {tsettle} 0.925
+ {tsettle + (vdd - 0.925) * tramp} {vdd}
+ {tsettle + (2 * vdd - 0.925) * tramp} 0
+ {tsettle + 2 * vdd * tramp} 0.925
+ {tsettle + 2 * vdd * tramp + 10u} 0.925 {tsettle + 2 * vdd * tramp + 10.001u} {vdd}
+ {tsettle + 2 * vdd * tramp + 15u} {vdd} {tsettle + 2 * vdd * tramp + 15.001u} 0.925
+ {tsettle + 2 * vdd * tramp + 20u} 0.925 {tsettle + 2 * vdd * tramp + 20.001u} 0
+ {tsettle + 2 * vdd * tramp + 25u} 0 {tsettle + 2 * vdd * tramp + 25.001u} 0.925)

* enable from the controller through 1 kOhm, off for the last 10 us
Ven ens 0 pwl(0 {vdd} {tsettle + 2 * vdd * tramp + 30u} {vdd} {tsettle + 2 * vdd * tramp + 30.1u} 0)
Ren ens en 1k

Xdut vdd vss en vctrl vlow vhigh vwindow

* the controller's synchroniser flops on each output, behind the top's wire, on a supply of their own
Vload vload 0 {vdd}
Cw_vlow vlow 0 10f
Cw_vhigh vhigh 0 10f
Xlown lowb vlow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlowp lowb vlow vload vload sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.94 ps=1.94
Xhighn highb vhigh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhighp highb vhigh vload vload sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.94 ps=1.94

.control
set num_threads=1
tran 10n 240u 0 20n
let supply = mean(v(vdd))
let half = supply / 2
let tsettle = 5e-6
let tramp = 50e-6
let tend = tsettle + 2 * supply * tramp

* trip points on the ramps
meas tran t_high_up when v(vhigh)=$&half rise=1
meas tran t_high_down when v(vhigh)=$&half fall=1
meas tran t_low_down when v(vlow)=$&half rise=1
meas tran t_low_up when v(vlow)=$&half fall=1
meas tran high_trip_up_v find v(vctrl) at=$&t_high_up
meas tran high_trip_down_v find v(vctrl) at=$&t_high_down
meas tran low_trip_down_v find v(vctrl) at=$&t_low_down
meas tran low_trip_up_v find v(vctrl) at=$&t_low_up
let high_trip_min_v = (high_trip_up_v + high_trip_down_v - abs(high_trip_up_v - high_trip_down_v)) / 2
let high_trip_max_v = (high_trip_up_v + high_trip_down_v + abs(high_trip_up_v - high_trip_down_v)) / 2
let low_trip_max_v = (low_trip_up_v + low_trip_down_v + abs(low_trip_up_v - low_trip_down_v)) / 2
let low_trip_min_v = (low_trip_up_v + low_trip_down_v - abs(low_trip_up_v - low_trip_down_v)) / 2
echo "high_trip_up_v = $&high_trip_up_v"
echo "high_trip_down_v = $&high_trip_down_v"
echo "low_trip_down_v = $&low_trip_down_v"
echo "low_trip_up_v = $&low_trip_up_v"
echo "high_trip_min_v = $&high_trip_min_v"
echo "high_trip_max_v = $&high_trip_max_v"
echo "low_trip_min_v = $&low_trip_min_v"
echo "low_trip_max_v = $&low_trip_max_v"
let high_headroom_v = supply - high_trip_max_v
echo "high_headroom_v = $&high_headroom_v"

* each output toggles exactly once on each ramp
let n = length(time)
let ramps = (time[1,n-1] lt tend)
let hhi = v(vhigh) gt half
let lhi = v(vlow) gt half
let high_edges = mean(abs(hhi[1,n-1] - hhi[0,n-2]) * ramps) * (n - 1)
let low_edges = mean(abs(lhi[1,n-1] - lhi[0,n-2]) * ramps) * (n - 1)
let toggle_errors = floor(abs(high_edges - 2) + abs(low_edges - 2) + 0.5)
echo "toggle_errors = $&toggle_errors"

* delay from a 1 ns step to each rail and back
let s1 = tend + 10e-6
let s2 = tend + 15e-6
let s3 = tend + 20e-6
let s4 = tend + 25e-6
meas tran d_high_rise when v(vhigh)=$&half rise=1 td=$&s1
meas tran d_high_fall when v(vhigh)=$&half fall=1 td=$&s2
meas tran d_low_rise when v(vlow)=$&half rise=1 td=$&s3
meas tran d_low_fall when v(vlow)=$&half fall=1 td=$&s4
let delay_high_rise_ns = (d_high_rise - s1) * 1e9
let delay_high_fall_ns = (d_high_fall - s2) * 1e9
let delay_low_rise_ns = (d_low_rise - s3) * 1e9
let delay_low_fall_ns = (d_low_fall - s4) * 1e9
let delay_max_ns = delay_high_rise_ns
let delay_max_ns = (delay_max_ns + delay_high_fall_ns + abs(delay_max_ns - delay_high_fall_ns)) / 2
let delay_max_ns = (delay_max_ns + delay_low_rise_ns + abs(delay_max_ns - delay_low_rise_ns)) / 2
let delay_max_ns = (delay_max_ns + delay_low_fall_ns + abs(delay_max_ns - delay_low_fall_ns)) / 2
echo "delay_high_rise_ns = $&delay_high_rise_ns"
echo "delay_high_fall_ns = $&delay_high_fall_ns"
echo "delay_low_rise_ns = $&delay_low_rise_ns"
echo "delay_low_fall_ns = $&delay_low_fall_ns"
echo "delay_max_ns = $&delay_max_ns"

* supply current mid-window, at each rail, and with the enable low
let m0 = tsettle - 1e-6
let r1 = s2 - 1e-6
let r3 = s4 - 1e-6
let m4 = tend + 29e-6
let off0 = tend + 35e-6
let off1 = tend + 39e-6
meas tran i_mid avg i(vdd) from=$&m0 to=$&tsettle
meas tran i_top avg i(vdd) from=$&r1 to=$&s2
meas tran i_bottom avg i(vdd) from=$&r3 to=$&s4
meas tran i_off avg i(vdd) from=$&off0 to=$&off1
let current_mid_ua = -i_mid * 1e6
let current_top_ua = -i_top * 1e6
let current_bottom_ua = -i_bottom * 1e6
let current_max_ua = (current_mid_ua + current_top_ua + abs(current_mid_ua - current_top_ua)) / 2
let current_max_ua = (current_max_ua + current_bottom_ua + abs(current_max_ua - current_bottom_ua)) / 2
let current_off_na = abs(i_off) * 1e9
echo "current_mid_ua = $&current_mid_ua"
echo "current_top_ua = $&current_top_ua"
echo "current_bottom_ua = $&current_bottom_ua"
echo "current_max_ua = $&current_max_ua"
echo "current_off_na = $&current_off_na"

* both outputs low with the enable low
meas tran off_low find v(vlow) at=$&off1
meas tran off_high find v(vhigh) at=$&off1
let off_output_v = (off_low + off_high + abs(off_low - off_high)) / 2
echo "off_output_v = $&off_output_v"

* DC current drawn from vctrl over the whole range
dc Vctrl 0 $&supply 0.01
let vctrl_dc_na = vecmax(abs(i(vctrl))) * 1e9
echo "vctrl_dc_na = $&vctrl_dc_na"

* gate load on vctrl at mid-window, from the source's current at 1 MHz
ac lin 1 1e6 1e6
let vctrl_load_ff = abs(imag(i(vctrl))) / (2 * pi * 1e6) * 1e15
echo "vctrl_load_ff = $&vctrl_load_ff"
.endc
.end
