divider count at 1.2 and 1.8 GHz for N = 10, 15 and 20, fb delay, power at 1 GHz
.param fclk=1.2e9 code=10
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdrv 0 {vdd}

* clock source: straight ramps as slow as the slowest edges of the two-stage output buffer
* that was tried (10 to 90 % in 271 ps rising and 242 ps falling at ss_125C_1v71), slower
* than the three-stage buffer's, cut to fit the half period at 1.8 GHz. No buffer is the
* source, because the two-stage one stopped swinging rail to rail above about 1.6 GHz at
* ss_125C_1v71, where the ring tops out at 1.09 GHz.
.param trise={min(340p, 0.5/fclk-20p)} tfall={min(300p, 0.5/fclk-20p)}
Vsrc src 0 pulse(0 {vdd} 0.3n {trise} {tfall} {0.5/fclk-(trise+tfall)/2} {1/fclk})
Rsrc src clk 100
* clk pin also loaded by the tile's 50 fF
Cpin clk 0 50f

* code and reset
Vn0 n0 0 {vdd*b0}
Vn1 n1 0 {vdd*b1}
Vn2 n2 0 {vdd*b2}
Vn3 n3 0 {vdd*b3}
Vn4 n4 0 {vdd*b4}
* release away from a clk edge, 2.7 periods after the first one
Vrst rst 0 pwl(0 {vdd} {0.3n+2.7/fclk} {vdd} {0.3n+2.7/fclk+100p} 0)

Xdut vdd vss clk n0 n1 n2 n3 n4 rst fb divider
* detector fb input
Cfb fb 0 10f

.control
set num_threads=1

* count: two fb periods from the first fb edge after reset, with room for a
* divider that counts up to two edges too many
* The second rate covers calibration, which counts up to 1.48 GHz (top of band 3
* at ff_n40C_1v89). 1.8 GHz leaves room for the band tops to rise by 20 %.
set tag = ""
foreach rate 1.2e9 1.8e9
  let errmax = 0
  let widthmin = 2
  let period = 1 / $rate
  foreach n 10 15 20
    alterparam code = $n
    alterparam fclk = $rate
    reset
    let tstop = 0.3e-9 + (9 + 2 * $n) * period
    tran 2p $&tstop 0 8p
    let half = mean(v(vdd))/2
    meas tran t1 when v(fb)=$&half rise=1
    meas tran t2 when v(fb)=$&half rise=2
    meas tran t3 when v(fb)=$&half rise=3
    let c12 = floor((t2 - t1)/period + 0.5)
    let c23 = floor((t3 - t2)/period + 0.5)
    let e12 = abs(c12 - $n)
    let e23 = abs(c23 - $n)
    let e = (e12 + e23 + abs(e12 - e23)) / 2
    let errmax = (errmax + e + abs(errmax - e)) / 2
    echo "count_n$n$tag = $&c23"
    echo "count_first_n$n$tag = $&c12"

    * fb high for one period
    meas tran tf2 when v(fb)=$&half fall=2
    let width = (tf2 - t2)/period
    let width_ps = (tf2 - t2) * 1e12
    echo "fb_width_periods_n$n$tag = $&width"
    echo "fb_width_ps_n$n$tag = $&width_ps"
    let widthmin = (widthmin + width - abs(widthmin - width)) / 2
  end
  let widthmin_ps = widthmin * period * 1e12
  echo "count_error_max$tag = $&errmax"
  echo "fb_width_min_periods$tag = $&widthmin"
  echo "fb_width_min_ps$tag = $&widthmin_ps"
  set tag = _cal
end

* fb delay and power at 1 GHz, N = 20
alterparam code = 20
alterparam fclk = 1e9
reset
let period = 1e-9
let tstop = 0.3e-9 + 26 * period
tran 2p $&tstop 0 8p
let half = mean(v(vdd))/2
meas tran t2 when v(fb)=$&half rise=1
meas tran t3 when v(fb)=$&half rise=2
let tlaunch = t2 - 0.95 * period
meas tran fbdel trig v(clk) val=$&half rise=1 td=$&tlaunch targ v(fb) val=$&half rise=1 td=$&tlaunch
let fb_delay_ps = fbdel * 1e12
echo "fb_delay_ps = $&fb_delay_ps"
meas tran fbhigh max v(fb) from=$&t2 to=$&t3
meas tran fblow min v(fb) from=$&t2 to=$&t3
let fb_high_v = fbhigh
let fb_low_v = fblow
echo "fb_high_v = $&fb_high_v"
echo "fb_low_v = $&fb_low_v"
let trelease = 0.3e-9 + 2.7 * period
meas tran fbreset max v(fb) from=0 to=$&trelease
let fb_reset_max_v = fbreset
echo "fb_reset_max_v = $&fb_reset_max_v"
* clk's 10 to 90 % edges, to set against the buffer's
let low = 0.1 * mean(v(vdd))
let high = 0.9 * mean(v(vdd))
meas tran rise10 when v(clk)=$&low rise=3
meas tran rise90 when v(clk)=$&high rise=3
meas tran fall90 when v(clk)=$&high fall=3
meas tran fall10 when v(clk)=$&low fall=3
let clk_rise_ps = (rise90 - rise10) * 1e12
let clk_fall_ps = (fall10 - fall90) * 1e12
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
meas tran idd avg i(vdd) from=$&t2 to=$&t3
let power_mw = -idd * mean(v(vdd)) * 1e3
echo "power_mw = $&power_mw"
.endc
.end
