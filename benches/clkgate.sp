clock gate at 1.2 GHz, en toggled at 16 phases of clk: pulse widths, delay, power and pulse count
.param fclk=1.2e9 cycles=8

* supplies
* The cell has its own supply, so its power is read alone.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdrv 0 {vdd}

* clock source: the output buffer on its own supply, driven as the ring drives it
* (sines through the ring's 1 kOhm loads at the lowest common mode and smallest swing,
* where its edges are slowest), with its 20 uA bias copy
Vp sp vdrv sin(-0.45 0.125 {fclk} 0 0 0)
Vn sn vdrv sin(-0.45 0.125 {fclk} 0 0 180)
Rp sp inp 1k
Rn sn inn 1k
Iref ib 0 20u
XMd ib ib vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo ibias ib vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf vdrv 0 inp inn ibias clk outbuf

* the divider's clock input beside the gate on clk, and the top's wire
Xdivn divck clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdivp divck clk vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cdivck divck 0 12f
Cw_clk clk 0 6f

* enable from the controller's domain through 200 Ohm with 100 ps edges
* Every window is high for cycles periods and low for cycles and a sixteenth,
* so its rising and falling edges step through 16 phases of clk.
Ven ensrc 0 pulse(0 {vdd} {0.3n+6/fclk} 100p 100p {cycles/fclk-100p} {(2*cycles+1/16)/fclk})
Ren ensrc en 200
Cw_en en 0 10f

Xdut vdd vss clk en gclk clkgate

* tile clock pin: sky130_fd_sc_hd__clkbuf_16 with its fingers merged (input four
* 0.42 um NMOS and four 1 um high-threshold PMOS, output sixteen of each), from
* the kit's netlist, behind 50 fF of wire, its output on 200 fF of clock net
Cw_pin gclk 0 50f
Xpin1n pinb gclk 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpin1p pinb gclk vdrv vdrv sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpin2n pinout pinb 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xpin2p pinout pinb vdrv vdrv sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cpinout pinout 0 200f

.control
set num_threads=1
let rate = 1.2e9
let cycles = 8
let windows = 16
alterparam fclk = $&rate
alterparam cycles = $&cycles
reset
let period = 1 / rate
let tstop = 0.3e-9 + (6 + windows * (2 * cycles + 1 / 16) + 2) * period
tran 2p $&tstop 0 4p
let half = mean(v(vdd)) / 2

* windows
meas tran tstart when v(en)=$&half rise=1
let tend = tstart + (windows - 1) * (2 * cycles + 1 / 16) * period + 2 * cycles * period
let n = length(time)
let after = (time[1,n-1] ge tstart) * (time[1,n-1] lt tend)
let gclkhi = v(gclk) gt half
let gclkup = (gclkhi[1,n-1] - gclkhi[0,n-2]) gt 0.5
let clkhi = v(clk) gt half
let clkup = (clkhi[1,n-1] - clkhi[0,n-2]) gt 0.5

* gclk pulses in each window against the clk periods that the first flop saw en high
* The first flop can take an en edge at one clk edge or the next, by its phase
* and direction, so each window expects the clk edges between the sampled
* enable's edges, and that count must lie within one of the window's length.
let errors = 0
let misses = 0
let total = 0
let expected = 0
let i = 0
while i lt windows
  let from = tstart + i * (2 * cycles + 1 / 16) * period
  let inside = (time[1,n-1] ge from) * (time[1,n-1] lt from + 2 * cycles * period)
  let count = mean(gclkup * inside) * (n - 1)
  let j = i + 1
  meas tran sampledup when v(xdut.s1)=$&half rise=$&j td=$&tstart
  meas tran sampleddown when v(xdut.s1)=$&half fall=$&j td=$&tstart
  let sampled = (time[1,n-1] ge sampledup) * (time[1,n-1] lt sampleddown)
  let want = mean(clkup * sampled) * (n - 1)
  let total = total + count
  let expected = expected + want
  let errors = errors + abs(count - want)
  let misses = misses + (abs(want - cycles) gt 1)
  echo "window $&i: $&count gclk pulses, $&want expected"
  let i = i + 1
end
echo "gclk_pulses = $&total"
echo "gclk_pulses_expected = $&expected"
echo "gclk_pulse_errors = $&errors"
echo "sampled_window_errors = $&misses"

* shortest pulses at gclk
let pulses = mean(gclkup * after) * (n - 1)
let ghigh = period
let glow = period
let k = 1
while k le pulses
  meas tran tup when v(gclk)=$&half rise=$&k td=$&tstart
  meas tran tdown when v(gclk)=$&half fall=$&k td=$&tstart
  let width = tdown - tup
  let ghigh = (ghigh + width - abs(ghigh - width)) / 2
  if k gt 1
    let gap = tup - lastdown
    let glow = (glow + gap - abs(glow - gap)) / 2
  end
  let lastdown = tdown
  let k = k + 1
end

* shortest pulses at the ungated clk over the same span
let edges = mean(clkup * after) * (n - 1)
let chigh = period
let clow = period
let k = 1
while k le edges
  meas tran tup when v(clk)=$&half rise=$&k td=$&tstart
  meas tran tdown when v(clk)=$&half fall=1 td=$&tup
  let width = tdown - tup
  let chigh = (chigh + width - abs(chigh - width)) / 2
  if k gt 1
    let gap = tup - lastdown
    let clow = (clow + gap - abs(clow - gap)) / 2
  end
  let lastdown = tdown
  let k = k + 1
end
let gclk_high_min_ps = ghigh * 1e12
let gclk_low_min_ps = glow * 1e12
let clk_high_min_ps = chigh * 1e12
let clk_low_min_ps = clow * 1e12
let gclk_high_ratio = ghigh / chigh
let gclk_low_ratio = glow / clow
echo "gclk_high_min_ps = $&gclk_high_min_ps"
echo "gclk_low_min_ps = $&gclk_low_min_ps"
echo "clk_high_min_ps = $&clk_high_min_ps"
echo "clk_low_min_ps = $&clk_low_min_ps"
echo "gclk_high_ratio = $&gclk_high_ratio"
echo "gclk_low_ratio = $&gclk_low_ratio"

* delay, third gated pulse of the second window
let from = tstart + (2 * cycles + 1 / 16) * period
meas tran third when v(gclk)=$&half rise=3 td=$&from
let before = third - 0.5 * period
meas tran riseclk when v(clk)=$&half rise=1 td=$&before
meas tran fallclk when v(clk)=$&half fall=1 td=$&riseclk
meas tran fallgclk when v(gclk)=$&half fall=1 td=$&third
let delay_rise_ps = (third - riseclk) * 1e12
let delay_fall_ps = (fallgclk - fallclk) * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* supply power over four periods open and four closed, second window
let open = from + 4 * period
let closed = from + 12 * period
let openend = open + 4 * period
let closedend = closed + 4 * period
meas tran iopen avg i(vdd) from=$&open to=$&openend
meas tran iclosed avg i(vdd) from=$&closed to=$&closedend
let power_open_uw = -iopen * mean(v(vdd)) * 1e6
let power_closed_uw = -iclosed * mean(v(vdd)) * 1e6
echo "power_open_uw = $&power_open_uw"
echo "power_closed_uw = $&power_closed_uw"
.endc
.end
