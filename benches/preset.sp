preset bench: vctrl held on vref by the preset switch while ref and fb run with the loop disabled

.param pselzero = 0
.param pselone = 0
.param vstart = 1.225
.param fbperiod = 19.4175n
.param tpreset = 100n
.param tsettle = 1.3u
.param window = 40n
.param tcode = {tpreset + tsettle}

vsup vdd 0 dc {vdd}

* bias enabled, detector and pump disabled, preset level select
vpwr pwr 0 dc {vdd}
vloopen loopens 0 dc 0
rloopen loopens loopen 1k
vpsel0 psel0s 0 dc {pselzero * vdd}
vpsel1 psel1s 0 dc {pselone * vdd}
rpsel0 psel0s psel0 1k
rpsel1 psel1s psel1 1k

* preset closes once the operating point is taken
vpreset presets 0 dc 0 pwl(0 0 {tpreset} 0 {tpreset + 100p} {vdd})
rpreset presets preset 1k

* 50 MHz reference and the divider's 1 ns pulse, through 200 Ohm
vrefin refs 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vfbin fbs 0 pulse(0 {vdd} 1.3n 100p 100p 0.9n {fbperiod})
rref refs ref 200
rfb fbs fb 200

* trim code counts up one step a window from tcode, code 0 before
vt0 t0s 0 dc 0 pulse(0 {vdd} {tcode + window} 100p 100p {window - 100p} {2 * window})
vt1 t1s 0 dc 0 pulse(0 {vdd} {tcode + 2 * window} 100p 100p {2 * window - 100p} {4 * window})
vt2 t2s 0 dc 0 pulse(0 {vdd} {tcode + 4 * window} 100p 100p {4 * window - 100p} {8 * window})
vt3 t3s 0 dc 0 pulse(0 {vdd} {tcode + 8 * window} 100p 100p {8 * window - 100p} {16 * window})
vt4 t4s 0 dc 0 pulse(0 {vdd} {tcode + 16 * window} 100p 100p {16 * window - 100p} {32 * window})
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

* blocks as wired in the top
xbias vdd 0 pwr psel0 psel1 ibias_v2i ibias_buf iref vref bias
xpfd vdd 0 loopen ref fb up upb dn dnb pfd
xcp vdd 0 loopen iref up upb dn dnb t0 t1 t2 t3 t4 vctrl cp
vswitch vref vrefl dc 0
xlpf vdd 0 vctrl preset vrefl lpf

* receivers: the converter on vctrl and ibias_v2i, with the ring's tail gates on its
* outputs, and a buffer-like diode on ibias_buf
xv2i vdd 0 vctrl ibias_v2i vtm vtx v2i
xtailm 0 vtm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailx 0 vtx 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlbuf ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads from the top
Cw_ibias_v2i ibias_v2i 0 8f
Cw_ibias_buf ibias_buf 0 8f
Cw_iref iref 0 8f
Cw_vref vref 0 6f
Cw_vtm vtm 0 5f
Cw_vtx vtx 0 5f
Cw_fb fb 0 6f
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_vctrl vctrl 0 10f

.ic v(vctrl)={vstart} v(xlpf.zero)={vstart}

.control
set num_threads=1
set worst_all = 0
set settle_all = 0
set tap_all = 0

* levels 00, 01 and 10, each started 0.3 V inside the window
* Results pass between runs in shell variables, because every tran makes a new plot.
foreach level 00 01 10
  if $level = 00
    alterparam pselzero = 0
    alterparam pselone = 0
    alterparam vstart = 1.225
  end
  if $level = 01
    alterparam pselzero = 1
    alterparam pselone = 0
    alterparam vstart = 0.9
  end
  if $level = 10
    alterparam pselzero = 0
    alterparam pselone = 1
    alterparam vstart = 0.95
  end
  set settle_time = 1.3e-6
  alterparam tsettle = $settle_time
  set worst_level = 0
  set worst_tap = 0
  set worst_change = 0
  set ileak_level = 0

* fb 3 % and 12 % above the reference
  foreach period 19.4175n 17.8571n
    alterparam fbperiod = $period
    reset
* times repeat tpreset and window from the parameters above
    let tcode = 100n + $settle_time
    let window = 40n
    let skip = 20n
    let tend = tcode + 32 * window
    tran 100p $&tend 0 1n
    let tlastcode = tend - window + skip
    meas tran vref_level avg v(vref) from=$&tlastcode to=$&tend
    meas tran iswitch avg i(vswitch) from=$&tlastcode to=$&tend
    let ileak = abs(iswitch)
    if ileak > $ileak_level
      set ileak_level = "$&ileak"
    end

* settling from the preset edge to the final level, and C1 after 4 RC
    let tfrom = 100n
    let tto = tcode
    let t4rc = tfrom + 1.2u
    if $settle_time > 1e-6
      let drift = abs(v(vctrl) - vref_level)
      meas tran drift_end find drift at=$&tto
      meas tran vzero find v(xlpf.zero) at=$&t4rc
      let c1_error_mv = abs(vzero - vref_level) * 1e3
* a filter still settling at the first code reads as the whole window, which fails
      let settle = $settle_time * 1e6
      if drift_end < 5m
        meas tran tlast when drift=5m cross=last from=$&tfrom to=$&tto
        let settle = (tlast - tfrom) * 1e6
      end
      set settle_level = "$&settle"
      set c1_error = "$&c1_error_mv"
* The 12 % run starts with the filter on the level that this one settled to, so it
* needs only a short settling before the codes.
      set settle_time = 2e-7
      alterparam vstart = $&vref_level
      alterparam tsettle = $settle_time
    end

* each code over its window, less the first reference cycle
    let err = abs(v(vctrl) - v(vref))
    let tap = abs(v(vctrl) - v(xbias.bin))
    let worst_run = $worst_level
    let change_run = $worst_change
    let tap_run = $worst_tap
    let k = 0
    while k < 32
      let t1 = tcode + k * window
      let t2 = t1 + skip
      let t3 = t1 + window
      meas tran ek max err from=$&t2 to=$&t3
      meas tran ec max err from=$&t1 to=$&t3
      meas tran tk max tap from=$&t2 to=$&t3
      if ek > worst_run
        let worst_run = ek
      end
      if ec > change_run
        let change_run = ec
      end
      if tk > tap_run
        let tap_run = tk
      end
      let k = k + 1
    end
    set worst_level = "$&worst_run"
    set worst_change = "$&change_run"
    set worst_tap = "$&tap_run"
    set vref_level = "$&vref_level"
    destroy
  end

  let preset_error_mv = $worst_level * 1e3
  let tap_error_mv = $worst_tap * 1e3
  let change_error_mv = $worst_change * 1e3
  let switch_current_na = $ileak_level * 1e9
  echo vref_{$level} = $vref_level
  echo preset_error_{$level}_mv = $&preset_error_mv
  echo tap_error_{$level}_mv = $&tap_error_mv
  echo code_change_error_{$level}_mv = $&change_error_mv
  echo switch_current_{$level}_na = $&switch_current_na
  echo settling_{$level}_us = $settle_level
  echo c1_error_{$level}_mv = $c1_error
  if $worst_level > $worst_all
    set worst_all = $worst_level
  end
  if $settle_level > $settle_all
    set settle_all = $settle_level
  end
  if $worst_tap > $tap_all
    set tap_all = $worst_tap
  end
end

let preset_error_mv_max = $worst_all * 1e3
echo preset_error_mv_max = $&preset_error_mv_max
echo settling_us = $settle_all
let tap_error_mv_max = $tap_all * 1e3
echo tap_error_mv_max = $&tap_error_mv_max
.endc
.end
