bias bench: currents, preset levels, preset settling and start-up
* Instance 1 carries the DC figures and drives the loop filter through its preset
* switch. Instance 2 has its pins held by a swept source. Instances 3 and 4
* start from a slow and a fast supply ramp with en tied to their supply, instance 5 from
* an en edge.

.param tslow=50u tfast=10n

* instance 1
vs1 vdd1 0 dc {vdd}
ven1 en1 0 dc {vdd}
vp0 p0s 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 8u 0 8.001u {vdd})
vp1 p1s 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0)
rp0 p0s p0 1k
rp1 p1s p1 1k
x1 vdd1 0 en1 p0 p1 o1a o1b o1c vref1 bias
vm1a o1a l1a 0
vm1b o1b l1b 0
vm1c o1c l1c 0
xl1a l1a l1a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1b l1b l1b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1c l1c l1c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter with its preset switch closed
vpre pres 0 dc {vdd}
rpre pres pre 1k
xf vdd1 0 vctrl pre vref1 lpf
ist 0 vctrl pwl(0 0 15u 0 15.1u 3u 19u 3u 19.1u -3u)

* instance 2
vs2 vdd2 0 dc {vdd}
vpin pin 0 dc 0.7
x2 vdd2 0 vdd2 0 0 o2a o2b o2c vref2 bias
vm2a o2a pin 0
vm2b o2b pin 0
vm2c o2c pin 0

* instances 3 and 4
vs3 vdd3 0 dc 0 pwl(0 0 {tslow} {vdd})
x3 vdd3 0 vdd3 0 0 o3a o3b o3c vref3 bias
vm3a o3a l3a 0
vm3b o3b l3b 0
vm3c o3c l3c 0
xl3a l3a l3a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3b l3b l3b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3c l3c l3c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vs4 vdd4 0 dc 0 pwl(0 0 {tfast} {vdd})
x4 vdd4 0 vdd4 0 0 o4a o4b o4c vref4 bias
vm4a o4a l4a 0
vm4b o4b l4b 0
vm4c o4c l4c 0
xl4a l4a l4a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4b l4b l4b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4c l4c l4c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* instance 5
vs5 vdd5 0 dc {vdd}
ven5s en5s 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
ren5 en5s en5 1k
x5 vdd5 0 en5 0 0 o5a o5b o5c vref5 bias
vm5a o5a l5a 0
vm5b o5b l5b 0
vm5c o5c l5c 0
xl5a l5a l5a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5b l5b l5b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5c l5c l5c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the filter's resistor, for iref times R
vr rt 0 dc 1
xrt1 rt rt1 0 sky130_fd_pr__res_high_po w=1.41 l=18.87
xrt2 rt1 rt2 0 sky130_fd_pr__res_high_po w=1.41 l=18.87
xrt3 rt2 0 0 sky130_fd_pr__res_high_po w=1.41 l=18.87

.control
set num_threads=1
set noaskquit

* nominal supply, code 01 as at the start of the transient
op
let vnom = v(vdd1)
set vnom = "$&vnom"
let r14k = -1/i(vr)
let i_v2i = i(vm1a)*1e6
let i_buf = i(vm1b)*1e6
let i_ref = i(vm1c)*1e6
let iref_r_over_vdd = i(vm1c)*r14k/vnom
let p_bias_uw = -i(vs1)*vnom*1e6
let vref_01 = v(vref1)
let offset_01_mv = (v(vref1)-v(x1.bin))*1e3
echo "ibias_v2i_ua = $&i_v2i"
echo "ibias_buf_ua = $&i_buf"
echo "iref_ua = $&i_ref"
set inom_a = "$&i_v2i"
set inom_b = "$&i_buf"
set inom_c = "$&i_ref"
echo "iref_r_over_vdd = $&iref_r_over_vdd"
echo "power_uw = $&p_bias_uw"
echo "vref_01 = $&vref_01"
echo "offset_01_mv = $&offset_01_mv"

* other codes
alter vp0 dc = 0
alter vp1 dc = 0
op
let vref_00 = v(vref1)
let offset_00_mv = (v(vref1)-v(x1.bin))*1e3
echo "vref_00 = $&vref_00"
set vref_00 = "$&vref_00"
echo "offset_00_mv = $&offset_00_mv"
alter vp1 dc = $vnom
op
let vref_10 = v(vref1)
let offset_10_mv = (v(vref1)-v(x1.bin))*1e3
echo "vref_10 = $&vref_10"
echo "offset_10_mv = $&offset_10_mv"
alter vp0 dc = $vnom
op
let vref_11 = v(vref1)
echo "vref_11 = $&vref_11"
alter vp0 dc = 0
alter vp1 dc = 0

* supply at plus and minus 5 %
let vlow = $vnom*0.95
alter vs1 dc = $&vlow
op
let i_v2i_lo = i(vm1a)*1e6
let i_buf_lo = i(vm1b)*1e6
let i_ref_lo = i(vm1c)*1e6
let vref_00_lo = v(vref1)
echo "ibias_v2i_vlow_ua = $&i_v2i_lo"
echo "ibias_buf_vlow_ua = $&i_buf_lo"
echo "iref_vlow_ua = $&i_ref_lo"
echo "vref_00_vlow = $&vref_00_lo"
set vref_00_lo = "$&vref_00_lo"
let vhigh = $vnom*1.05
alter vs1 dc = $&vhigh
op
let i_v2i_hi = i(vm1a)*1e6
let i_buf_hi = i(vm1b)*1e6
let i_ref_hi = i(vm1c)*1e6
let vref_00_hi = v(vref1)
echo "ibias_v2i_vhigh_ua = $&i_v2i_hi"
echo "ibias_buf_vhigh_ua = $&i_buf_hi"
echo "iref_vhigh_ua = $&i_ref_hi"
echo "vref_00_vhigh = $&vref_00_hi"
let vref_supply_mv = (vref_00_hi-$vref_00_lo)*1e3
echo "vref_supply_shift_mv = $&vref_supply_mv"
alter vs1 dc = $vnom

* disabled
alter ven1 dc = 0
op
let off_v2i = abs(i(vm1a))*1e9
let off_buf = abs(i(vm1b))*1e9
let off_ref = abs(i(vm1c))*1e9
let p_off = -i(vs1)*$vnom*1e6
echo "off_ibias_v2i_na = $&off_v2i"
echo "off_ibias_buf_na = $&off_buf"
echo "off_iref_na = $&off_ref"
echo "off_power_uw = $&p_off"
alter ven1 dc = $vnom

* pin voltage 0.5 to 0.9 V
dc vpin 0.5 0.9 0.02
meas dc a5 find i(vm2a) at=0.5
meas dc a9 find i(vm2a) at=0.9
meas dc b5 find i(vm2b) at=0.5
meas dc b9 find i(vm2b) at=0.9
meas dc c5 find i(vm2c) at=0.5
meas dc c9 find i(vm2c) at=0.9
let pin_v2i_pct = abs(a9-a5)/a5*100
let pin_buf_pct = abs(b9-b5)/b5*100
let pin_iref_pct = abs(c9-c5)/c5*100
echo "pin_ibias_v2i_pct = $&pin_v2i_pct"
echo "pin_ibias_buf_pct = $&pin_buf_pct"
echo "pin_iref_pct = $&pin_iref_pct"

* preset steps, stray current, start-up
tran 2n 80u
meas tran vfin_hi find v(vctrl) at=7.9u
meas tran vfin_lo find v(vctrl) at=14.9u
let err_hi = abs(v(vctrl)-vfin_hi)
let err_lo = abs(v(vctrl)-vfin_lo)
meas tran tend_hi when err_hi=5m cross=last from=1u to=7.9u
meas tran tend_lo when err_lo=5m cross=last from=8u to=14.9u
let settle_up_us = (tend_hi-1.001u)*1e6
let settle_down_us = (tend_lo-8.001u)*1e6
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
meas tran vc_hi find v(x1.bin) at=7.9u
meas tran vr_hi find v(vref1) at=7.9u
meas tran vc_lo find v(x1.bin) at=14.9u
meas tran nc1_at find v(xf.zero) at=9.2u
let c1_error_mv = abs(nc1_at-vfin_lo)*1e3
echo "c1_error_1u2_mv = $&c1_error_mv"
meas tran vst_p find v(vctrl) at=18.9u
meas tran vst_n find v(vctrl) at=22.9u
meas tran vbp find v(vref1) at=18.9u
meas tran vbn find v(vref1) at=22.9u
let buf_p_mv = (vbp-vfin_lo)*1e3
let buf_n_mv = (vbn-vfin_lo)*1e3
echo "stray_plus_3ua_vref_mv = $&buf_p_mv"
echo "stray_minus_3ua_vref_mv = $&buf_n_mv"
let stray_p_mv = (vst_p-vfin_lo)*1e3
let stray_n_mv = (vst_n-vfin_lo)*1e3
echo "stray_plus_3ua_mv = $&stray_p_mv"
echo "stray_minus_3ua_mv = $&stray_n_mv"
* start-up, worst current of each instance against the nominal op
foreach inst 3 4 5
  meas tran sa find i(vm{$inst}a) at=79u
  meas tran sb find i(vm{$inst}b) at=79u
  meas tran sc find i(vm{$inst}c) at=79u
  meas tran sv find v(vref{$inst}) at=79u
  let ra = sa*1e6/$inom_a
  let rb = sb*1e6/$inom_b
  let rc = sc*1e6/$inom_c
  let worst = ra
  if abs(rb-1) > abs(worst-1)
    let worst = rb
  end
  if abs(rc-1) > abs(worst-1)
    let worst = rc
  end
  let vshift = (sv-$vref_00)*1e3
  echo "start_x{$inst}_ratio = $&worst"
  echo "start_x{$inst}_vref_shift_mv = $&vshift"
end
let half_v2i = 0.5*$inom_a*1e-6
meas tran t_en when i(vm5a)=half_v2i rise=1
let start_en_us = (t_en-1.001u)*1e6
echo "start_en_us = $&start_en_us"
.endc
.end
