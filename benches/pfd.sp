pfd testbench: pulse widths against phase offset, reset pulse, output skew and enable

.param offset=0
.param enable={vdd}

vsupply vdd 0 {vdd}
venable en 0 {enable}

* ref and fb through 200 Ohm, 100 ps edges, 50 MHz; fb is the divider's 1 ns pulse
vrefsrc refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc ref 200
vfbsrc fbsrc 0 pulse(0 {vdd} {5n+offset} 100p 100p 0.9n 20n)
rfb fbsrc fb 200

xdut vdd 0 en ref fb up upb dn dnb pfd

* pump switch gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.control
set num_threads=1
* offsets in ps; positive means ref leads fb
let offsets = vector(17)
let offsets[0] = -2000
let offsets[1] = -1000
let offsets[2] = -500
let offsets[3] = -200
let offsets[4] = -100
let offsets[5] = -50
let offsets[6] = -20
let offsets[7] = -10
let offsets[8] = 0
let offsets[9] = 10
let offsets[10] = 20
let offsets[11] = 50
let offsets[12] = 100
let offsets[13] = 200
let offsets[14] = 500
let offsets[15] = 1000
let offsets[16] = 2000
let upw = offsets * 0
let skews = vector(4)
let mids = vector(2)
let edges = vector(2)
let dnw = offsets * 0
let k = 0
while k < length(offsets)
  let ofs = offsets[k] * 1e-12
  alterparam offset = $&ofs
  reset
  tran 2p 30n 0 10p
  let vh = 0.5 * v(vdd)[0]
  meas tran uprise when v(up)=$&vh rise=1 from=22n
  meas tran upfall when v(up)=$&vh fall=1 from=22n
  meas tran dnrise when v(dn)=$&vh rise=1 from=22n
  meas tran dnfall when v(dn)=$&vh fall=1 from=22n
  let upw[k] = (upfall - uprise) * 1e12
  let dnw[k] = (dnfall - dnrise) * 1e12
  if k = 8
    meas tran ubfall when v(upb)=$&vh fall=1 from=22n
    meas tran ubrise when v(upb)=$&vh rise=1 from=22n
    meas tran dbfall when v(dnb)=$&vh fall=1 from=22n
    meas tran dbrise when v(dnb)=$&vh rise=1 from=22n
    let skews[0] = abs(ubfall - uprise)
    let skews[1] = abs(ubrise - upfall)
    let skews[2] = abs(dbfall - dnrise)
    let skews[3] = abs(dbrise - dnfall)
    let vlo = 0.1 * v(vdd)[0]
    let vhi = 0.9 * v(vdd)[0]
    meas tran uprisetime trig v(up) val=$&vlo rise=1 from=22n targ v(up) val=$&vhi rise=1 from=22n
    meas tran upfalltime trig v(up) val=$&vhi fall=1 from=22n targ v(up) val=$&vlo fall=1 from=22n
    let edges[0] = uprisetime
    let edges[1] = upfalltime
    let mids[0] = (uprise + upfall) / 2
    let mids[1] = (dnrise + dnfall) / 2
  end
  let k = k + 1
end

* transfer
let diff = upw - dnw
let n = length(offsets)
let steps = diff[1,n-1] - diff[0,n-2]
let monotonic = 0
let least_step = vecmin(steps)
if least_step > 0
  let monotonic = 1
end
let reset_width_ps = min(upw[8], dnw[8])
let gain_near_zero = (diff[9] - diff[7]) / 20
let gain_minus = (diff[8] - diff[7]) / 10
let gain_plus = (diff[9] - diff[8]) / 10
let gain_wide = (diff[16] - diff[0]) / 4000
let offset_at_zero_ps = diff[8]
let skew_max_ps = vecmax(skews) * 1e12
let skew_up_ps = vecmax(skews[0,1]) * 1e12
let skew_dn_ps = vecmax(skews[2,3]) * 1e12
let center_mismatch_ps = (mids[0] - mids[1]) * 1e12
let edge_max_ps = vecmax(edges) * 1e12

let i = 0
while i < n
  let o = offsets[i]
  let u = upw[i]
  let d = dnw[i]
  let w = diff[i]
  echo "offset $&o ps: up $&u ps, dn $&d ps, up - dn $&w ps"
  let i = i + 1
end
echo "reset_width_ps = $&reset_width_ps"
echo "gain_near_zero = $&gain_near_zero"
echo "gain_minus = $&gain_minus"
echo "gain_plus = $&gain_plus"
echo "gain_wide = $&gain_wide"
echo "monotonic = $&monotonic"
echo "diff_at_zero_ps = $&offset_at_zero_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "center_mismatch_ps = $&center_mismatch_ps"
echo "edge_max_ps = $&edge_max_ps"

* disabled: fb 1 ns late, both outputs must stay low
alterparam offset = 1n
alterparam enable = 0
reset
tran 2p 30n 0 10p
meas tran upmax max v(up) from=5n
meas tran dnmax max v(dn) from=5n
let highs = vector(2)
let highs[0] = upmax
let highs[1] = dnmax
let disabled_max_mv = vecmax(highs) * 1000
echo "disabled_max_mv = $&disabled_max_mv"
.endc

.end
