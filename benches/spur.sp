spur bench: locked detector, pump and filter with bias, ripple on vctrl turned into the reference spur
* fb is the reference delayed by the static phase offset that zeroes the net pump
* charge; a first run at zero offset measures that charge, the second runs at the
* offset that cancels it and gives the ripple.

.param offset = 0
.param kvco = 380e6
.param icp_nominal = 49u
.csparam kvco_hz = {kvco}
.csparam icp_a = {icp_nominal}

vsup vdd 0 dc {vdd}

* 50 MHz reference and feedback, real edges through 200 Ohm
vrefin refi 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
vfbin fbi 0 pulse(0 {vdd} {2n + offset} 60p 60p 9.94n 20n)
rref refi ref 200
rfb fbi fb 200

* detector enable lifts before the first edge, so its flops start cleared
venin eni 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)
ren eni pfden 200

* blocks: bias enabled with the mid preset, pump at mid trim, filter out of preset
xbias vdd 0 vdd 0 0 ibv2i ibbuf iref vrefn bias
xpfd vdd 0 pfden ref fb up upb dn dnb pfd
xcp vdd 0 vdd iref up upb dn dnb 0 0 0 0 vdd pump cp
vsense pump vctrl dc 0
xlpf vdd 0 vctrl 0 vrefn lpf

* receivers of the other bias outputs
xlv2i ibv2i ibv2i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(vctrl)=0.925 v(xlpf.zero)=0.925

.control
set num_threads=1
let pi2 = 2 * 3.141592653589793
let fref = 50e6

* run 1: aligned edges, net charge per cycle
tran 5p 60n 0 20p
let qin = integ(i(vsense))
meas tran qin_a find qin at=20n
meas tran qin_b find qin at=60n
let qalign = (qin_b - qin_a) / 2
let qalign_fc = qalign * 1e15
echo qalign_fc = $&qalign_fc
let shift = -qalign / icp_a
let static_offset_ps = shift * 1e12
echo static_offset_ps = $&static_offset_ps
alterparam offset = $&shift
reset

* run 2: at the static phase offset
tran 5p 140n 0 20p
let qin = integ(i(vsense))
meas tran qin_c find qin at=40n
meas tran qin_d find qin at=140n
let qres_fc = (qin_d - qin_c) / 5 * 1e15
echo qres_fc = $&qres_fc
linearize v(vctrl)
let n0 = 8000
let n1 = 28000
let tt = time[n0, n1 - 1]
let vv = v(vctrl)[n0, n1 - 1]
let npts = n1 - n0

* remove the slow drift, then project on each harmonic
let tm = mean(tt)
let vm = mean(vv)
let slope = mean((tt - tm) * (vv - vm)) / mean((tt - tm) * (tt - tm))
let vd = vv - vm - slope * (tt - tm)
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
