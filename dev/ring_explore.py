"""Bare ring at tt with ideal tail currents: f against current split."""
import subprocess, sys, re, os
from pathlib import Path


def mos(name, d, g, s, b, model, w, l):
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} "
            f"ad={w*0.29:.4g} as={w*0.29:.4g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}")

def stage(p):
    L = []
    L.append(".subckt stg vdd vss vtm vtx ip in op on")
    L.append(f"XRp vdd op vss sky130_fd_pr__res_high_po w={p['rw']} l={p['rl']}")
    L.append(f"XRn vdd on vss sky130_fd_pr__res_high_po w={p['rw']} l={p['rl']}")
    L.append(mos("m1", "on", "ip", "sm", "vss", "nfet_01v8", p['wm'], p['lm']))
    L.append(mos("m2", "op", "in", "sm", "vss", "nfet_01v8", p['wm'], p['lm']))
    L.append(mos("m3", "on", "op", "sx", "vss", "nfet_01v8", p['wx'], p['lx']))
    L.append(mos("m4", "op", "on", "sx", "vss", "nfet_01v8", p['wx'], p['lx']))
    L.append(mos("mtm", "sm", "vtm", "vss", "vss", "nfet_01v8", p['wt'], p['lt']))
    L.append(mos("mtx", "sx", "vtx", "vss", "vss", "nfet_01v8", p['wtx'], p['lt']))
    L.append(f"XC op on sky130_fd_pr__cap_mim_m3_1 w={p['cw']} l={p['cw']}")
    L.append("Cwp op vss 5f\nCwn on vss 5f\nCws sm vss 2f\nCwx sx vss 2f")
    L.append(".ends")
    return "\n".join(L)

def deck(p, splits, itot):
    d = ["* explore", ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 25", ".option reltol=1e-4"]
    d.append(stage(p))
    d.append("Vdd vdd 0 1.8")
    # diodes: one finger of the tail at ratio 1/ratio
    r = p['ratio']
    d.append(mos("dm", "vtm", "vtm", "0", "0", "nfet_01v8", round(p['wt']/r, 3), p['lt']))
    d.append(mos("dx", "vtx", "vtx", "0", "0", "nfet_01v8", round(p['wtx']/r, 3), p['lt']))
    d.append(f"Im vdd vtm {itot/r}")
    d.append(f"Ix vdd vtx {itot/r}")
    d.append("X1 vdd 0 vtm vtx on c a1 a2 stg\nX2 vdd 0 vtm vtx a1 a2 b1 b2 stg\nX3 vdd 0 vtm vtx b1 b2 c on stg")
    d.append(".ic v(a1)=1.8 v(a2)=1.4")
    d.append(".control\nset num_threads=1")
    for k, s in enumerate(splits):
        d.append(f"alter Im dc={itot*s/r}\nalter Ix dc={itot*(1-s)/r}")
        d.append("tran 5p 40n 0 5p")
        d.append(f"wrdata {run.resolve()}/w{k}.txt v(c) v(on)")
    d.append("quit\n.endc\n.end")
    return "\n".join(d)

if __name__ == "__main__":
    p = dict(rw=5.73, rl=7.5, wm=20, lm=0.15, wx=20, lx=0.15, wt=60, wtx=60, lt=1, cw=10, ratio=20)
    for a in sys.argv[1:]:
        k, v = a.split("="); p[k] = float(v)
    itot = p.pop('itot', 800e-6)
    global run
    run = Path("build/dev/ring/explore_" + "_".join(a.replace("=", "") for a in sys.argv[1:])); run.mkdir(parents=True, exist_ok=True)
    splits = [0.95, 0.85, 0.75, 0.65, 0.55]
    text = deck(p, splits, itot)
    (run / "x.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", str(run / "x.sp")], capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    import numpy as np
    for k, s in enumerate(splits):
        a = np.loadtxt(run / f"w{k}.txt")
        t, vp, vn = a[:, 0], a[:, 1], a[:, 3]
        m = t > 15e-9
        d = vp - vn
        x = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
        x = x[t[x] > 15e-9]
        f = (len(x) - 1) / (t[x[-1]] - t[x[0]]) if len(x) > 2 else float('nan')
        print(f"split {s:.2f} f={f/1e6:.0f} MHz pp={vp[m].max()-vp[m].min():.3f} cm={vp[m].mean():.3f} min={vp[m].min():.3f}")
