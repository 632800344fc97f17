#!/usr/bin/env python3
"""Sizing sweeps for the bias block (spice/bias.spice)."""
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "dev", "bias")

CORNERS = {
    "tt_025C_1v80": ("tt", "nom", "typical", 25, 1.80),
    "ss_125C_1v71": ("ss", "high", "high", 125, 1.71),
    "ff_n40C_1v89": ("ff", "low", "low", -40, 1.89),
}

# crossings: slow and cold, fast and hot at low supply, passives against transistors
CROSSINGS = {
    "ss_n40C_1v71": ("ss", "high", "high", -40, 1.71),
    "ff_125C_1v71": ("ff", "low", "low", 125, 1.71),
    "ss_res_low": ("ss", "low", "low", 125, 1.71),
    "ff_res_high": ("ff", "high", "high", -40, 1.89),
}

# res_high_po: 325 ohm/sq body, one head of 345.8 ohm/sq over (weff + 0.156) um
SHEET, HEAD = 325.0, 345.83


def res_weff(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0)


def res_ohm(w, l):
    weff = res_weff(w)
    return HEAD / (weff + 0.1558) + SHEET * (l + 0.247) / weff


def res_length(w, ohm):
    weff = res_weff(w)
    return (ohm - HEAD / (weff + 0.1558)) * weff / SHEET - 0.247


def header(corner):
    process, res, rescap, temp, vdd = {**CORNERS, **CROSSINGS}[corner]
    cap = {"nom": "nom"}.get(res, res)
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_resistors", "models_capacitors"):
        lines.append(f".include {gmid.kit_combined()}/continuous/{name}.spice")
    lines += [f".include {gmid.kit_combined()}/corners/{process}.spice",
              f".include {gmid.kit_combined()}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def ngspice(name, text):
    os.makedirs(RUN, exist_ok=True)
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, env=env,
                         cwd=RUN).stdout
    values = {}
    for line in out.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        sys.exit(f"{name}: no figures\n{out[-3000:]}")
    return values


def level_sweep(corner, subckt):
    """Core current, V0 and the mid tap against temperature at one process corner."""
    text = f"""bias level sweep
{header(corner)}
.include {subckt}
vs vdd 0 dc {{vdd}}
x1 vdd 0 vdd 0 0 a b c vref bias
va a 0 0.7
vb b 0 0.7
vc c 0 0.7
.control
set num_threads=1
foreach t -40 25 125
  set temp = $t
  op
  let icore = i(va)*1e6
  let v0 = v(x1.v0)
  let vmid = v(vref)
  let tk = $t + 100
  echo "icore_$&tk = $&icore"
  echo "v0_$&tk = $&v0"
  echo "vmid_$&tk = $&vmid"
end
.endc
.end
"""
    return ngspice(f"level_{corner}", text)


def iref_spread(subckt, process="tt"):
    """iref and iref times the filter's resistor over vdd, over resistor corner, temperature and supply."""
    results = {}
    for res in ("low", "high"):
        corner = f"{process}_res_{res}"
        CROSSINGS[corner] = (process, res, res, 25, 1.8)
        text = f"""bias iref spread
{header(corner)}
.include {subckt}
vs vdd 0 dc 1.8
x1 vdd 0 vdd 0 0 a b c vref bias
va a 0 0.7
vb b 0 0.7
vc c 0 0.7
vr rt 0 dc 1
xrt1 rt rt1 0 sky130_fd_pr__res_high_po w=1.41 l=18.87
xrt2 rt1 rt2 0 sky130_fd_pr__res_high_po w=1.41 l=18.87
xrt3 rt2 0 0 sky130_fd_pr__res_high_po w=1.41 l=18.87
.control
set num_threads=1
foreach t -40 125
  foreach v 1.71 1.89
    set temp = $t
    alter vs dc = $v
    op
    let iref = i(vc)*1e6
    let ratio = -i(vc)/i(vr)/$v
    let key = ($t + 100) * 1000 + $v * 100
    echo "iref_$&key = $&iref"
    echo "ratio_$&key = $&ratio"
  end
end
.endc
.end
"""
        for key, value in ngspice(f"iref_{corner}", text).items():
            results[f"{res}_{key}"] = value
    return results


# amplifier loops of the block: the device whose gate closes the loop, and that node
LOOPS = {
    "level": ("Xav1 dv r17 tv", "r17"),
    "buffer": ("Xb1 f1 vref tb", "vref"),
    "iref": ("Xai1 di si ti", "si"),
}

# psel1 psel0 for each preset level
LEVELS = {"00": (0, 0), "01": (0, 1), "10": (1, 0)}


def open_subckt(subckt, loop):
    """The bias cell with one loop cut at its amplifier's input, both ends brought out."""
    text = open(subckt).read()
    device, node = LOOPS[loop]
    head = ".subckt bias vdd vss en psel0 psel1 ibias_v2i ibias_buf iref vref"
    if text.count(device) != 1 or text.count(head) != 1:
        sys.exit(f"{subckt}: cannot find {device!r} to cut the {loop} loop")
    cut = device.split()
    cut[2] = "sense"
    text = text.replace(device, " ".join(cut))
    ports = head.split()[2:]
    extra = [] if node in ports else [node]
    text = text.replace(head, ".subckt bias_open " + " ".join(ports + ["sense"] + extra))
    text = text.replace(".ends bias", ".ends bias_open")
    return text, node in ports


def loop_gain(corner, loop, level, subckt, lpf):
    """Loop gain of one amplifier loop, filter on vref through its closed preset switch."""
    text, on_port = open_subckt(subckt, loop)
    os.makedirs(RUN, exist_ok=True)
    cell = os.path.join(RUN, f"bias_open_{loop}.spice")
    with open(cell, "w") as handle:
        handle.write(text)
    psel1, psel0 = LEVELS[level]
    name = f"loop_{loop}_{level}_{corner}"
    data = os.path.join(RUN, name + ".txt")
    ret = "vref" if on_port else "ret"
    pins = "vref sense" if on_port else "vref sense ret"
    deck = f"""bias {loop} loop gain
{header(corner)}
.include {cell}
.include {lpf}
vs vdd 0 dc {{vdd}}
vp0 p0 0 dc {{{psel0}*vdd}}
vp1 p1 0 dc {{{psel1}*vdd}}
x1 vdd 0 vdd p0 p1 a b c {pins} bias_open
va a 0 0.7
vb b 0 0.7
vc c 0 0.7
vpre pre 0 dc {{vdd}}
xf vdd 0 vctrl pre vref lpf
cw vctrl 0 60f
* DC closes the loop through the inductor, the test signal enters through the capacitor
lbreak {ret} sense 1e3
cbreak sense inj 1e3
vinj inj 0 dc 0 ac 1
.control
set num_threads=1
op
ac dec 50 1e3 2e9
let loop = -v({ret})/v(sense)
wrdata {data} real(loop) imag(loop)
let points = length(loop)
echo "points = $&points"
.endc
.end
"""
    if os.path.exists(data):
        os.remove(data)
    ngspice(name, deck)
    return margins(numpy.loadtxt(data))


def margins(table):
    """Crossover, phase margin and gain margin from wrdata columns (f, re, f, im)."""
    frequency = table[:, 0]
    gain = table[:, 1] + 1j * table[:, 3]
    magnitude = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    below = numpy.nonzero(magnitude < 0)[0]
    if magnitude[0] <= 0 or len(below) == 0:
        raise ValueError("loop gain never crosses 0 dB in the swept range")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    crossover = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
    phase_cross = phase[k - 1] + share * (phase[k] - phase[k - 1])
    late = phase <= -180
    gain_margin = -magnitude[late][0] if late.any() else float("inf")
    return {"dc_gain_db": magnitude[0], "crossover_mhz": crossover / 1e6,
            "phase_margin": 180 + phase_cross, "gain_margin_db": gain_margin,
            "late_peak_db": magnitude[k:].max()}


# Trial variants for the crossings, as exact replacements on spice/bias.spice. A variant
# is written under build/ and simulated through a scratch configuration.
OUT_V2I = "Xmo_v2i ibias_v2i vp vdd vdd sky130_fd_pr__pfet_01v8 w=28.5 l=2 ad=8.265 as=8.265 pd=57.58 ps=57.58"
OUT_BUF = "Xmo_buf ibias_buf vp vdd vdd sky130_fd_pr__pfet_01v8 w=28.5 l=2 ad=8.265 as=8.265 pd=57.58 ps=57.58"
SOURCE_B5 = "Xb5 vref vp vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=2 ad=24.94 as=24.94 pd=172.58 ps=172.58  ; 60 uA source, covers the filter's peak current"

CTAT_CELL = """* CTAT share, Vgs over R
* Low-threshold PMOS on pc, because two regular PMOS gate drops and the vgs leave
* no headroom at 1.71 V and -40 C.
Xmc_pd pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmc_pm dc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmc_f pc dc gc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmc_g dc gc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrc gc vss vss sky130_fd_pr__res_high_po w=0.35 l=250  ; 250 kOhm, about 2 uA from a weak-inversion vgs
Xmc_load stc enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmc_sense stc gc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmc_kick dc stcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmc_off stc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmc_invp stcb stc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmc_invn stcb stc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpd_pc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd_dc dc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_pc pc vss 2f
Cw_dc dc vss 2f
Cw_gc gc vss 2f
Cw_stc stc vss 2f
Cw_stcb stcb vss 2f

"""

VARIANTS = {
    # outputs and the buffer's source from the level loop's pass device, v0 over the string
    "vr": [
        (OUT_V2I, "Xmo_v2i ibias_v2i gv vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 ad=8.99 as=8.99 pd=62.58 ps=62.58  ; 1.94 times the level string's v0/17R"),
        (OUT_BUF, "Xmo_buf ibias_buf gv vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 ad=8.99 as=8.99 pd=62.58 ps=62.58"),
        (SOURCE_B5, "Xb5 vref gv vdd vdd sky130_fd_pr__pfet_01v8 w=77 l=2 ad=22.33 as=22.33 pd=154.58 ps=154.58  ; 48 uA source from the V/R line, covers the filter's peak current"),
    ],
    # ibias_buf and the buffer's source from the V/R line, ibias_v2i left on the core
    "buf": [
        (OUT_BUF, "Xmo_buf ibias_buf gv vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 ad=8.99 as=8.99 pd=62.58 ps=62.58"),
        (SOURCE_B5, "Xb5 vref gv vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.6 ps=144.6  ; 45 uA source from the V/R line, covers the filter's peak current"),
    ],
    # constant-gm share plus a vgs/R share, for the outputs and the buffer's source
    "ctat": [
        ("* bias outputs\n", CTAT_CELL + "* bias outputs\n"),
        (OUT_V2I, "Xmo_v2i ibias_v2i vp vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=2 ad=2.842 as=2.842 pd=20.18 ps=20.18  ; constant-gm share, 0.37\nXmc_v2i ibias_v2i pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=86.9 l=2 ad=25.2 as=25.2 pd=174.4 ps=174.4"),
        (OUT_BUF, "Xmo_buf ibias_buf vp vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=2 ad=2.842 as=2.842 pd=20.18 ps=20.18\nXmc_buf ibias_buf pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=86.9 l=2 ad=25.2 as=25.2 pd=174.4 ps=174.4"),
        (SOURCE_B5, "Xb5 vref vp vdd vdd sky130_fd_pr__pfet_01v8 w=20.1 l=2 ad=5.829 as=5.829 pd=40.78 ps=40.78\nXb5c vref pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=178 l=2 ad=51.62 as=51.62 pd=356.6 ps=356.6"),
    ],
}


# The cell took variant "buf". These lines take it back to the cell the variants were
# written against, so that every trial can still be rebuilt exactly as it was run.
def variant(name, text):
    """spice/bias.spice text with one trial variant's replacements applied."""
    for old, new in VARIANTS[name]:
        if text.count(old) != 1:
            raise ValueError(f"variant {name}: {old.splitlines()[0]!r} found {text.count(old)} times")
        text = text.replace(old, new)
    return text


if __name__ == "__main__":
    if sys.argv[1:2] == ["--variant"]:
        name, target = sys.argv[2:4]
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        with open(os.path.join(ROOT, "spice", "bias.spice")) as handle:
            text = variant(name, handle.read())
        with open(target, "w") as handle:
            handle.write(text)
        sys.exit(0)
    print(f"14 kOhm filter resistor, w=1.41: l = {res_length(1.41, 14000):.2f} um")
    print(f"string unit 4.62 kOhm, w=1.41: l = {res_length(1.41, 4620):.2f} um")
    print(f"divider unit 40 kOhm, w=0.35: l = {res_length(0.35, 40000):.2f} um")
    unit = res_ohm(1.41, 18.87)
    print(f"iref: 9/20 of 1.8 V over 18 units of {unit:.0f} ohm = {0.81 / (18 * unit) * 1e6:.2f} uA")
    print(f"levels: 27 units, v0 on unit 17 wants {17 / 27 * 1.25:.4f} V")
    subckt = os.path.join(ROOT, "spice", "bias.spice")
    lpf = os.path.join(ROOT, "spice", "lpf.spice")
    for corner in sys.argv[1:] or ["tt_025C_1v80"]:
        print(corner, level_sweep(corner, subckt))
        spread = iref_spread(subckt, CORNERS.get(corner, CROSSINGS.get(corner))[0])
        currents = [value for key, value in spread.items() if "_iref_" in key]
        print(f"  iref from {min(currents):.2f} to {max(currents):.2f} uA over resistor corner, "
              f"-40 to 125 C and 1.71 to 1.89 V")
        for loop in LOOPS:
            for level in LEVELS if loop != "iref" else ["00"]:
                margin = loop_gain(corner, loop, level, subckt, lpf)
                print(f"  {loop} loop, level {level}: {margin['dc_gain_db']:.1f} dB, "
                      f"crossover {margin['crossover_mhz']:.2f} MHz, "
                      f"phase margin {margin['phase_margin']:.1f} deg, "
                      f"gain margin {margin['gain_margin_db']:.1f} dB")
