#!/bin/sh
# Runs the preset bench at one level and corner and writes vctrl, vref, the level tap
# and the C1 node of each transient, then any nets given after them, for plotting.
# Usage: dev/preset_probe.sh CORNER LEVEL [NET ...]
set -e
corner=${1:-ff_n40C_1v89}
level=${2:-10}
if [ $# -ge 2 ]; then shift 2; else shift $#; fi
extra=""
for net in "$@"; do extra="$extra v($net)"; done
out=build/dev/preset/probe_${corner}_${level}
mkdir -p $out

sed -e "s/^foreach level 00 01 10\$/foreach level $level/" \
    -e "s/^    destroy\$/    wrdata probe_\$period v(vctrl) v(vref) v(xbias.bin) v(xlpf.zero)$extra\n    destroy/" \
    -e '1s/^preset bench:/preset bench, probed:/' \
    benches/preset.sp > $out/preset_probe.sp
grep -q "^foreach level $level\$" $out/preset_probe.sp
grep -q '^    wrdata' $out/preset_probe.sp

cat > $out/preset_probe.toml <<TOML
[[bench]]
name = "preset_probe"
deck = "$out/preset_probe.sp"
minutes = 10
TOML
sed -e "s#\"benches/preset.toml\",#\"benches/preset.toml\",\n  \"$out/preset_probe.toml\",#" \
    signoff/armoredring.toml > $out/armoredring.toml

signoff sim $out/armoredring.toml preset_probe --corner "$corner" --out $out/run
