lpf testbench: impedance of vctrl to vss, preset switch on-resistance and leakage

.param presetlevel=0
.param vctrlforce=0.925
.param rforce=1e9
.param itest=0
.param vreflevel=0.925

vsupply vdd 0 {vdd}
vpreset preset 0 {presetlevel*vdd}
vvref vref 0 {vreflevel}

* vctrl held near mid-window through 1 GOhm for the AC run, or forced through 1 Ohm for leakage
vforce force 0 {vctrlforce}
rforce force vctrl {rforce}
itest 0 vctrl dc {itest} ac 1

xdut vdd 0 vctrl preset vref lpf

.control
set num_threads=1
let leaks = vector(2)

* impedance
ac dec 100 1k 1g
let y = 1 / v(vctrl)
let yim = imag(y)
let yre = real(y)
meas ac ylow_im find yim at=1k
meas ac yhigh_im find yim at=50meg
meas ac yhigh_re find yre at=50meg
meas ac zmag_2mhz find vm(vctrl) at=2meg
meas ac phase_peak max vp(vctrl)
let ctotal = ylow_im / (2 * pi * 1e3)
let c2 = yhigh_im / (2 * pi * 50e6)
let c1 = ctotal - c2
let r = 1 / yhigh_re
let zero = 1 / (2 * pi * r * c1)
let pole = (c1 + c2) / (2 * pi * r * c1 * c2)
let r_kohm = r / 1e3
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
let zero_khz = zero / 1e3
let pole_mhz = pole / 1e6
let zmag_2mhz_kohm = zmag_2mhz / 1e3
let phase_lead_deg = phase_peak * 180 / pi + 90
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "zero_khz = $&zero_khz"
echo "pole_mhz = $&pole_mhz"
echo "zmag_2mhz_kohm = $&zmag_2mhz_kohm"
echo "phase_lead_deg = $&phase_lead_deg"

* switch on-resistance with 10 uA through it, over the whole window
alterparam presetlevel = 1
alterparam itest = 10u
reset
dc vvref 0.6 1.25 0.025
let ron = (v(vctrl) - v(vref)) / 10e-6
let ron_0v6_kohm = ron[0] / 1e3
let ron_0v925_kohm = ron[13] / 1e3
let ron_1v25_kohm = ron[26] / 1e3
let ron_max_kohm = vecmax(ron) / 1e3
echo "ron_0v6_kohm = $&ron_0v6_kohm"
echo "ron_0v925_kohm = $&ron_0v925_kohm"
echo "ron_1v25_kohm = $&ron_1v25_kohm"
echo "ron_max_kohm = $&ron_max_kohm"

* off-leakage across the window ends, both ways
alterparam presetlevel = 0
alterparam itest = 0
alterparam rforce = 1
alterparam vctrlforce = 1.25
alterparam vreflevel = 0.6
reset
op
let leaks[0] = abs(i(vforce))
alterparam vctrlforce = 0.6
alterparam vreflevel = 1.25
reset
op
let leaks[1] = abs(i(vforce))
let switch_leak_na = vecmax(leaks) * 1e9
echo "switch_leak_na = $&switch_leak_na"
.endc

.end
