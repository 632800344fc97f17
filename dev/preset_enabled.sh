#!/bin/sh
# Runs the preset bench at one corner with the detector and pump enabled, at the mid
# level only. The pump then pulls vctrl through the preset switch, and the hold figure
# must show it. Writes its deck and configuration under build/dev/preset/enabled.
set -e
corner=${1:-tt_025C_1v80}
out=build/dev/preset/enabled
mkdir -p $out

sed -e 's/^vloopen loopens 0 dc 0$/vloopen loopens 0 dc {vdd}/' \
    -e 's/^foreach level 00 01 10$/foreach level 00/' \
    -e '1s/^preset bench:/preset bench, loop enabled:/' \
    benches/preset.sp > $out/preset_enabled.sp
grep -q '^vloopen loopens 0 dc {vdd}$' $out/preset_enabled.sp
grep -q '^foreach level 00$' $out/preset_enabled.sp

cat > $out/preset_enabled.toml <<TOML
[[bench]]
name = "preset_enabled"
deck = "$out/preset_enabled.sp"
minutes = 10
TOML
sed -e "s#\"benches/preset.toml\",#\"benches/preset.toml\",\n  \"$out/preset_enabled.toml\",#" \
    signoff/armoredring.toml > $out/armoredring.toml

signoff sim $out/armoredring.toml preset_enabled --corner "$corner" --out $out/run
