preset bench: vctrl held on vref by the preset switch while ref and fb run with the loop disabled
* One transient per preset level and fb frequency. The preset switch closes on a filter
* charged 0.3 V away from the level, then the trim code steps from 0 to 31 with a short
* window each.

.param pselzero = 0
.param pselone = 0
.param vstart = 1.225
.param fbperiod = 19.4175n
.param tpreset = 100n
.param tsettle = 1.6u
.param window = 60n
.param tcode = {tpreset + tsettle}
.csparam tpreset = {tpreset}
.csparam tsettle = {tsettle}
.csparam window = {window}
.csparam tcode = {tcode}
.csparam vsupply = {vdd}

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
let ncode = 32
let skip = 20n
let worst_all = 0
let settle_all = 0

* levels 00, 01 and 10, each started 0.3 V inside the window
foreach level 00 01 10
  if $level = 00
    let p0 = 0
    let p1 = 0
    let vs = 1.225
  end
  if $level = 01
    let p0 = 1
    let p1 = 0
    let vs = 0.9
  end
  if $level = 10
    let p0 = 0
    let p1 = 1
    let vs = 0.95
  end
  alterparam pselzero = $&p0
  alterparam pselone = $&p1
  alterparam vstart = $&vs
  let worst_level = 0
  let worst_switching = 0
  let ileak_level = 0
  let settle_level = 0
  let c1_level = 0

* fb 3 % and 12 % above the reference
  foreach period 19.4175n 17.8571n
    alterparam fbperiod = $period
    reset
    let tend = tcode + ncode * window
    tran 20p $&tend 0 200p

* settling from the preset edge
    let err = abs(v(vctrl) - v(vref))
    let tfrom = tpreset
    let tto = tcode
    meas tran err_end find err at=$&tto
    let settle = tsettle * 1e6
    if err_end < 5m
      meas tran tlast when err=5m cross=last from=$&tfrom to=$&tto
      let settle = (tlast - tpreset) * 1e6
    end
    if settle > settle_level
      let settle_level = settle
    end
    meas tran vzero find v(xlpf.zero) at=$&tto
    meas tran vref_code0 find v(vref) at=$&tto
    if abs(vzero - vref_code0) > c1_level
      let c1_level = abs(vzero - vref_code0)
    end

* each code over its window, less the first reference cycle
    let k = 0
    while k < ncode
      let t1 = tcode + k * window
      let t2 = t1 + skip
      let t3 = t1 + window
      meas tran ek max err from=$&t2 to=$&t3
      meas tran es max err from=$&t1 to=$&t3
      meas tran ik avg i(vswitch) from=$&t2 to=$&t3
      if ek > worst_level
        let worst_level = ek
      end
      if es > worst_switching
        let worst_switching = es
      end
      if abs(ik) > ileak_level
        let ileak_level = abs(ik)
      end
      let k = k + 1
    end
    let tlastcode = tend - skip
    meas tran vref_level avg v(vref) from=$&tlastcode to=$&tend
  end

  let preset_error_mv = worst_level * 1e3
  let switching_error_mv = worst_switching * 1e3
  let switch_current_na = ileak_level * 1e9
  let c1_error_mv = c1_level * 1e3
  echo vref_{$level} = $&vref_level
  echo settling_{$level}_us = $&settle_level
  echo preset_error_{$level}_mv = $&preset_error_mv
  echo code_change_error_{$level}_mv = $&switching_error_mv
  echo switch_current_{$level}_na = $&switch_current_na
  echo c1_error_{$level}_mv = $&c1_error_mv
  if worst_level > worst_all
    let worst_all = worst_level
  end
  if settle_level > settle_all
    let settle_all = settle_level
  end
end

let preset_error_mv_max = worst_all * 1e3
echo preset_error_mv_max = $&preset_error_mv_max
echo settling_us = $&settle_all
.endc
.end
