#!/usr/bin/env python3
"""Sizing sweeps for the bias block (spice/bias.spice)."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "dev", "bias")

CORNERS = {
    "tt_025C_1v80": ("tt", "nom", "typical", 25, 1.80),
    "ss_125C_1v71": ("ss", "high", "high", 125, 1.71),
    "ff_n40C_1v89": ("ff", "low", "low", -40, 1.89),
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
    process, res, rescap, temp, vdd = CORNERS[corner]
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


if __name__ == "__main__":
    print(f"14 kOhm filter resistor, w=1.41: l = {res_length(1.41, 14000):.2f} um")
    print(f"string unit 4.62 kOhm, w=1.41: l = {res_length(1.41, 4620):.2f} um")
    print(f"divider unit 40 kOhm, w=0.35: l = {res_length(0.35, 40000):.2f} um")
    unit = res_ohm(1.41, 18.87)
    print(f"iref: 7/15 of 1.8 V over 10 uA = {0.84 / 10e-6 / unit:.1f} units of {unit:.0f} ohm (18 used)")
    print(f"levels: 27 units, v0 on unit 17 wants {17 / 27 * 1.25:.4f} V")
    subckt = os.path.join(ROOT, "spice", "bias.spice")
    for corner in sys.argv[1:] or ["tt_025C_1v80"]:
        print(corner, level_sweep(corner, subckt))
