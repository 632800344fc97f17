* armoredring loop with behavioural blocks, a development deck and not a bench

.param supply=1.8 half={supply/2}
.param icp=50u f0=1000meg v0=0.925 kvco=380meg
.param fref=50meg

* The first fb edge lands at 22.09 ns after the divider leaves reset at
* 2.5 ns, so ref leads it by 1 ns.
.param tref_first=21.089n

* smooth logic threshold
.func hi(x) {0.5*(1+tanh(x/0.05))}

* flop timing
* Latches track with a 20 ps time constant. Master and slave open at 0.3 and
* 0.7 of the supply, so they are never transparent together.
.param glatch=0.5m clatch=10f lowth={0.3*supply} highth={0.7*supply}

* top from the project, so any block can be swapped for its transistor cell
* To swap one, delete its subcircuit below and include its file under spice/
* together with the kit's models.
.include ../spice/pll.spice


* detector
.subckt pfd vdd vss en ref fb up upb dn dnb
xup vdd vss ref reset qup edge_flop_model
xdn vdd vss fb reset qdn edge_flop_model

Bboth both vss V={supply*hi(v(qup,vss)-half)*hi(v(qdn,vss)-half)}
Rdelay both delayed 10k
Cdelay delayed vss 10f
Breset reset vss V={supply*max(hi(v(delayed,vss)-half), 1-hi(v(en,vss)-half))}

Bup upsrc vss V={supply*hi(v(qup,vss)-half)}
Bupb upbsrc vss V={supply*(1-hi(v(qup,vss)-half))}
Bdn dnsrc vss V={supply*hi(v(qdn,vss)-half)}
Bdnb dnbsrc vss V={supply*(1-hi(v(qdn,vss)-half))}
Rup upsrc up 1k
Rupb upbsrc upb 1k
Rdn dnsrc dn 1k
Rdnb dnbsrc dnb 1k
Cup up vss 20f
Cupb upb vss 20f
Cdn dn vss 20f
Cdnb dnb vss 20f
.ends pfd

* rising-edge flop with its data tied high and an asynchronous reset
.subckt edge_flop_model vdd vss clk rst q
Bmaster vss m I={glatch*(hi(v(rst,vss)-half)*(0-v(m,vss))
+ + (1-hi(v(rst,vss)-half))*hi(lowth-v(clk,vss))*(supply-v(m,vss)))}
Cmaster m vss {clatch}
Bslave vss q I={glatch*(hi(v(rst,vss)-half)*(0-v(q,vss))
+ + (1-hi(v(rst,vss)-half))*hi(v(clk,vss)-highth)*(supply*hi(v(m,vss)-half)-v(q,vss)))}
Cslave q vss {clatch}
.ends edge_flop_model


* pump
* The trim inputs are loaded and ignored, so the pump gives icp at every code.
.subckt cp vdd vss en iref up upb dn dnb t0 t1 t2 t3 t4 vctrl
Riref iref vss 10k
Bpump vss vctrl I={icp*hi(v(en,vss)-half)*(hi(v(up,upb)) - hi(v(dn,dnb)))}
.ends cp


* filter
* Preset pulls both the output and the C1 plate to vref, so the zero needs
* no settling after release.
.subckt lpf vdd vss vctrl preset vref
Rzero vctrl zero 14k
C1 zero vss 21p
C2 vctrl vss 1.6p
Bpresetout vss vctrl I={1m*hi(v(preset,vss)-half)*(v(vref,vss)-v(vctrl,vss))}
Bpresetzero vss zero I={1m*hi(v(preset,vss)-half)*(v(vref,vss)-v(zero,vss))}
.ends lpf


* bias
* psel is ignored and vref sits at the lock voltage of 1000 MHz.
.subckt bias vdd vss en psel0 psel1 ibias_v2i ibias_buf iref vref
Bvref vref vss V={v0*hi(v(en,vss)-half)}
Iv2i vss ibias_v2i 20u
Ibuf vss ibias_buf 20u
Iref vss iref 50u
.ends bias


* converter
* The pair passes vctrl through as a voltage, and the ring reads vtm alone.
.subckt v2i vdd vss vctrl ibias vtm vtx
Ribias ibias vss 10k
Bvtm vtm vss V={v(vctrl,vss)}
Bvtx vtx vss V={supply-v(vctrl,vss)}
.ends v2i


* oscillator
* The phase node counts cycles at 1 V a cycle on 1 pF. Its current is held
* off at the operating point, and the leak resistor only gives it a DC path.
.subckt ring vdd vss vtm vtx b0 b1 b2 b3 op on
Bphase vss phase I={(time > 0 ? 1 : 0)*1p*(f0 + kvco*(v(vtm,vss)-v0))}
Cphase phase vss 1p
Rleak phase vss 1e15

Bop op vss V={1.3 + 0.3*tanh(3*sin(6.283185307179586*v(phase,vss)))}
Bon on vss V={1.3 - 0.3*tanh(3*sin(6.283185307179586*v(phase,vss)))}
.ends ring


* buffer
.subckt outbuf vdd vss inp inn ibias clk
Ribias ibias vss 10k
Bclk clksrc vss V={supply*0.5*(1+tanh(v(inp,inn)/0.15))}
Rclk clksrc clk 1k
Cclk clk vss 20f
.ends outbuf


* divider
* The count is held as a voltage, 1 V a count, so the register is a single
* master-slave pair. It loads N - 1 and reloads at zero.
.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst fb
Bmodulus modulus vss V={hi(v(n0,vss)-half) + 2*hi(v(n1,vss)-half) + 4*hi(v(n2,vss)-half)
+ + 8*hi(v(n3,vss)-half) + 16*hi(v(n4,vss)-half)}
Bnext next vss V={floor(v(count,vss)+0.5) < 0.5 ? floor(v(modulus,vss)+0.5)-1 : floor(v(count,vss)+0.5)-1}

Bmaster vss m I={glatch*(hi(v(rst,vss)-half)*(v(modulus,vss)-1-v(m,vss))
+ + (1-hi(v(rst,vss)-half))*hi(lowth-v(clk,vss))*(v(next,vss)-v(m,vss)))}
Cmaster m vss {clatch}
Bslave vss count I={glatch*(hi(v(rst,vss)-half)*(v(modulus,vss)-1-v(count,vss))
+ + (1-hi(v(rst,vss)-half))*hi(v(clk,vss)-highth)*(v(m,vss)-v(count,vss)))}
Cslave count vss {clatch}

* retime
Bzero zero vss V={v(count,vss) < 0.5 ? supply : 0}
Bfbmaster vss fbm I={glatch*(hi(v(rst,vss)-half)*(0-v(fbm,vss))
+ + (1-hi(v(rst,vss)-half))*hi(lowth-v(clk,vss))*(v(zero,vss)-v(fbm,vss)))}
Cfbmaster fbm vss {clatch}
Bfbslave vss fbq I={glatch*(hi(v(rst,vss)-half)*(0-v(fbq,vss))
+ + (1-hi(v(rst,vss)-half))*hi(v(clk,vss)-highth)*(supply*hi(v(fbm,vss)-half)-v(fbq,vss)))}
Cfbslave fbq vss {clatch}

Bfb fbsrc vss V={supply*hi(v(fbq,vss)-half)}
Rfb fbsrc fb 1k
Cfb fb vss 20f
.ends divider


* loop
xpll vdd vss ref pwr_en loop_en preset psel0 psel1 b0 b1 b2 b3 n0 n1 n2 n3 n4
+ t0 t1 t2 t3 t4 rst clk fb vctrl pll
Cclkload clk vss 20f

Vdd vdd 0 {supply}
Vss vss 0 0

* reference through a source impedance
Vref refsrc vss pulse(0 {supply} {tref_first-50p} 100p 100p {0.5/fref-100p} {1/fref})
Rref refsrc ref 100
Cref ref vss 20f

* controls: N = 20, band 0, trim 16
Vpwr pwr_en vss {supply}
Vrst rst vss pwl(0 {supply} 2.45n {supply} 2.55n 0)
Vpreset preset vss pwl(0 {supply} 3.45n {supply} 3.55n 0)
Vloop loop_en vss pwl(0 0 4.45n 0 4.55n {supply})
Vpsel0 psel0 vss 0
Vpsel1 psel1 vss 0
Vb0 b0 vss 0
Vb1 b1 vss 0
Vb2 b2 vss 0
Vb3 b3 vss 0
Vn0 n0 vss 0
Vn1 n1 vss 0
Vn2 n2 vss {supply}
Vn3 n3 vss 0
Vn4 n4 vss {supply}
Vt0 t0 vss 0
Vt1 t1 vss 0
Vt2 t2 vss 0
Vt3 t3 vss 0
Vt4 t4 vss {supply}

.ic v(xpll.xring.phase)=0

* LTE control must see the femtofarad latch and edge charges, or edges land
* anywhere inside a 20 ps step and the phase reads several ps off.
.options chgtol=1e-20 trtol=1

.control
set num_threads=1
set numdgt=15
tran 20p 2.5u 0 20p
wrdata loop_behavioural.txt v(ref) v(fb) v(clk) v(vctrl)
let points = length(time)
print points
.endc

.end
