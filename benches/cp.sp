cp bench: up and down currents over the window and trim, leakage, detector-like switching
* The DC part runs at 1.71 V whatever the corner, the switching part at the corner's {vdd}.

.param vdc = 1.71
.csparam vtran = {vdd}
.csparam vlow = {vdc}

vsup vdd 0 dc {vdc}

* reference current into the pin
iref vdd iref dc 10u

* enable and trim
ven en 0 dc {vdc}
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0

* detector-like drive, both on for 300 ps every 20 ns, through 200 Ohm
vup upi 0 dc 0 pulse(0 {vdc} 2n 60p 60p 240p 20n)
vupb upbi 0 dc {vdc} pulse({vdc} 0 2n 60p 60p 240p 20n)
vdn dni 0 dc 0 pulse(0 {vdc} 2n 60p 60p 240p 20n)
vdnb dnbi 0 dc {vdc} pulse({vdc} 0 2n 60p 60p 240p 20n)
rup upi up 200
rupb upbi upb 200
rdn dni dn 200
rdnb dnbi dnb 200

* pump
xdut vdd 0 en iref up upb dn dnb t0 t1 t2 t3 t4 out cp

* output held through 1 Ohm for DC, released into the loop filter's shape for the switching test
vsense out vf dc 0
vhold vh 0 dc 0.925
rhold vh vf 1
c2 vf 0 1p
r2 vf c1n 14k
c1 c1n 0 21p
.ic v(vf)=0.925 v(c1n)=0.925

.control
set num_threads=1
option noinit

* DC sweeps: one current source at a time steered to the output
let ncode = 32
let nv = 14
let iup = vector(448)
let idn = vector(448)
let code = 0
while code < ncode
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let b4 = floor(code / 16) % 2
  alter vt0 dc = b0 * vlow
  alter vt1 dc = b1 * vlow
  alter vt2 dc = b2 * vlow
  alter vt3 dc = b3 * vlow
  alter vt4 dc = b4 * vlow
  alter vup dc = vlow
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = vlow
  dc vhold 0.6 1.25 0.05
  let k = 0
  while k < nv
    let iup[code * nv + k] = i(vsense)[k]
    let k = k + 1
  end
  destroy
  alter vup dc = 0
  alter vupb dc = vlow
  alter vdn dc = vlow
  alter vdnb dc = 0
  dc vhold 0.6 1.25 0.05
  let k = 0
  while k < nv
    let idn[code * nv + k] = -i(vsense)[k]
    let k = k + 1
  end
  destroy
  let code = code + 1
end

* mismatch over the window, current and steps at mid-window
let mism = 200 * abs(iup - idn) / (iup + idn)
let mismatch_pct_max = vecmax(mism)
let icp = vector(32)
let code = 0
while code < ncode
  let icp[code] = (iup[code * nv + 6] + idn[code * nv + 6]) / 2
  let code = code + 1
end
let ratio = icp[1,31] / icp[0,30]
let step_pct_max = 100 * (vecmax(ratio) - 1)
let step_pct_min = 100 * (vecmin(ratio) - 1)
let span_ratio = icp[31] / icp[0]
let icp_code0_ua = icp[0] * 1e6
let icp_code16_ua = icp[16] * 1e6
let icp_code31_ua = icp[31] * 1e6
let iup_code0_ua = iup[6] * 1e6
let idn_code0_ua = idn[6] * 1e6
let iup_code16_ua = iup[16 * nv + 6] * 1e6
let idn_code16_ua = idn[16 * nv + 6] * 1e6
let iup_code31_ua = iup[31 * nv + 6] * 1e6
let idn_code31_ua = idn[31 * nv + 6] * 1e6
echo mismatch_pct_max = $&mismatch_pct_max
echo step_pct_max = $&step_pct_max
echo step_pct_min = $&step_pct_min
echo span_ratio = $&span_ratio
echo icp_code0_ua = $&icp_code0_ua
echo icp_code16_ua = $&icp_code16_ua
echo icp_code31_ua = $&icp_code31_ua
echo iup_code0_ua = $&iup_code0_ua
echo idn_code0_ua = $&idn_code0_ua
echo iup_code16_ua = $&iup_code16_ua
echo idn_code16_ua = $&idn_code16_ua
echo iup_code31_ua = $&iup_code31_ua
echo idn_code31_ua = $&idn_code31_ua

* leakage at code 31: both switches off, then disabled with up and down asserted
alter vup dc = 0
alter vupb dc = vlow
alter vdn dc = 0
alter vdnb dc = vlow
dc vhold 0.6 1.25 0.05
let leak_off_na = vecmax(abs(i(vsense))) * 1e9
echo leak_off_na = $&leak_off_na
destroy
alter ven dc = 0
alter vup dc = vlow
alter vupb dc = 0
dc vhold 0.6 1.25 0.05
let leak_up_disabled_na = vecmax(abs(i(vsense))) * 1e9
echo leak_up_disabled_na = $&leak_up_disabled_na
destroy
alter vup dc = 0
alter vupb dc = vlow
alter vdn dc = vlow
alter vdnb dc = 0
dc vhold 0.6 1.25 0.05
let leak_dn_disabled_na = vecmax(abs(i(vsense))) * 1e9
echo leak_dn_disabled_na = $&leak_dn_disabled_na
destroy

* switching at code 16, both switches on for 300 ps every 20 ns
alter ven dc = vtran
alter vsup dc = vtran
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = vtran
alter vhold dc = 0.925
alter vup dc = 0
alter vupb dc = vtran
alter vdn dc = 0
alter vdnb dc = vtran
alter vup pulse = [ 0 $&vtran 2n 60p 60p 240p 20n ]
alter vupb pulse = [ $&vtran 0 2n 60p 60p 240p 20n ]
alter vdn pulse = [ 0 $&vtran 2n 60p 60p 240p 20n ]
alter vdnb pulse = [ $&vtran 0 2n 60p 60p 240p 20n ]
alter rhold = 1e12
tran 5p 81n 0 5p
let qin = integ(i(vsense))
meas tran qin_a find qin at=41n
meas tran qin_b find qin at=61n
meas tran qin_c find qin at=81n
let qnet_fc = (qin_c - qin_a) / 2 * 1e15
let qdrift_fc = (qin_c - 2 * qin_b + qin_a) * 1e15
let track = abs(v(xdut.dump) - v(vf))
meas tran track_max max track from=21n to=81n
let dump_track_mv = track_max * 1e3
meas tran vc_lo min v(vf) from=61n to=81n
meas tran vc_hi max v(vf) from=61n to=81n
let ripple_pp_mv = (vc_hi - vc_lo) * 1e3
meas tran isup avg i(vsup) from=21n to=81n
let idd_code16_ua = -isup * 1e6
let qnet_abs_fc = abs(qnet_fc)
meas tran iref_pin_v avg v(iref) from=21n to=81n
echo qnet_fc = $&qnet_fc
echo qdrift_fc = $&qdrift_fc
echo dump_track_mv = $&dump_track_mv
echo ripple_pp_mv = $&ripple_pp_mv
echo qnet_abs_fc = $&qnet_abs_fc
echo idd_code16_ua = $&idd_code16_ua
.endc
.end
