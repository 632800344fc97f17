spur bench: locked detector, pump and filter with the oscillator on vctrl, ripple turned into the reference spur
* benches/spur.py puts the corner's models and cells ahead of this deck and sets
* vlock, kvco, icp and the trim and band bits to what the loop takes at the corner.
* fb is the reference delayed by the static phase offset that zeroes the net pump
* charge; three short runs find that offset, and the fourth runs there and gives
* the ripple.

.param offset = 0
.csparam kvco_hz = {kvco}
.csparam icp_a = {icp}

vsup vdd 0 dc {vdd}

* 50 MHz reference and feedback, real edges through 200 Ohm
vrefin refi 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
vfbin fbi 0 pulse(0 {vdd} {2n + offset} 60p 60p 9.94n 20n)
rref refi ref 200
rfb fbi fb 200

* detector enable lifts before the first edge, so its flops start cleared
venin eni 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)
ren eni pfden 200

* trim and band codes
vt0 t0 0 {t0 * vdd}
vt1 t1 0 {t1 * vdd}
vt2 t2 0 {t2 * vdd}
vt3 t3 0 {t3 * vdd}
vt4 t4 0 {t4 * vdd}
vb0 b0 0 {b0 * vdd}
vb1 b1 0 {b1 * vdd}
vb2 b2 0 {b2 * vdd}
vb3 b3 0 {b3 * vdd}

* bias, detector, pump and filter out of preset
xbias vdd 0 vdd 0 0 ibv2i ibbuf iref vrefn bias
xpfd vdd 0 pfden ref fb up upb dn dnb pfd
xcp vdd 0 pfden iref up upb dn dnb t0 t1 t2 t3 t4 pump cp
vsense pump vctrl dc 0
xlpf vdd 0 vctrl 0 vrefn lpf

* the oscillator on vctrl: converter, ring in the chosen band, buffer and clock pin
xv2i vdd 0 vctrl ibv2i vtm vtx v2i
xring vdd 0 vtm vtx b0 b1 b2 b3 op on ring
xbuf vdd 0 op on ibbuf clk outbuf
cpin clk 0 56f
cw_vctrl vctrl 0 10f
cw_vtm vtm 0 5f
cw_vtx vtx 0 5f

.ic v(vctrl)={vlock} v(xlpf.zero)={vlock}
+ v(xring.n1p)={vdd-0.45} v(xring.n1n)={vdd-0.15} v(xring.n2p)={vdd-0.3}
+ v(xring.n2n)={vdd-0.3} v(op)={vdd-0.15} v(on)={vdd-0.45}
.options method=trap

.control
set num_threads=1
let pi2 = 2 * 3.141592653589793
let fref = 50e6

* run 1: aligned edges, net charge a cycle from 20 to 60 ns
tran 5p 61n 0 20p
let qin = integ(i(vsense))
meas tran qin_a find qin at=20n
meas tran qin_b find qin at=60n
let charge = (qin_b - qin_a) / 2
let qalign_fc = charge * 1e15
echo qalign_fc = $&qalign_fc
let shift = -charge / icp_a
alterparam offset = $&shift
reset

* runs 2 and 3: the nominal current's offset leaves some charge, and the charge
* is not linear in the offset, so two secant steps find where the locked loop
* sits. Vectors of an earlier run are named by their plot, as each tran opens
* a new one.
tran 5p 61n 0 20p
let qin = integ(i(vsense))
meas tran qin_a find qin at=20n
meas tran qin_b find qin at=60n
let charge = (qin_b - qin_a) / 2
let shift = tran1.shift - charge * tran1.shift / (charge - tran1.charge)
alterparam offset = $&shift
reset

tran 5p 61n 0 20p
let qin = integ(i(vsense))
meas tran qin_a find qin at=20n
meas tran qin_b find qin at=60n
let charge = (qin_b - qin_a) / 2
let shift = tran2.shift - charge * (tran2.shift - tran1.shift) / (charge - tran2.charge)
let static_offset_ps = shift * 1e12
echo static_offset_ps = $&static_offset_ps
alterparam offset = $&shift
reset

* run 4: at the static phase offset, three whole cycles from 40 to 100 ns
tran 5p 100n 0 20p
let qin = integ(i(vsense))
meas tran qin_c find qin at=40n
meas tran qin_d find qin at=100n
let qres_fc = (qin_d - qin_c) / 3 * 1e15
echo qres_fc = $&qres_fc
linearize v(vctrl)
let n0 = 8000
let n1 = 20000
let tt = time[n0, n1 - 1]
let vv = v(vctrl)[n0, n1 - 1]

* remove the slow drift, then project on each harmonic
let tm = mean(tt)
let vm = mean(vv)
let slope = mean((tt - tm) * (vv - vm)) / mean((tt - tm) * (tt - tm))
let vd = vv - vm - slope * (tt - tm)
let drift_mv_per_us = slope * 1e-3
echo drift_mv_per_us = $&drift_mv_per_us
let spur_worst = -200
let k = 1
while k <= 5
  let re = 2 * mean(vd * cos(pi2 * k * fref * tt))
  let im = 2 * mean(vd * sin(pi2 * k * fref * tt))
  let amp = sqrt(re * re + im * im)
  let dbc = 20 * log10(kvco_hz * amp / (2 * k * fref))
  if k = 1
    let ripple_50mhz_uv = amp * 1e6
    echo ripple_50mhz_uv = $&ripple_50mhz_uv
  end
  if dbc > spur_worst
    let spur_worst = dbc
  end
  let k = k + 1
end
let ripple_pp_uv = (vecmax(vd) - vecmin(vd)) * 1e6
echo ripple_pp_uv = $&ripple_pp_uv
echo ref_spur_dbc = $&spur_worst
.endc
.end
