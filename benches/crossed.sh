#!/bin/sh
# Short benches at the crossed corners, one table in build/crossed/table.md
set -e
runs=${1:-build/crossed/runs}
out=build/crossed
mkdir -p "$runs" "$out"
rm -f "$runs"/*/*.out

# --at moves only vdd, temp and deck parameters, not the kit's capacitor corner. The two
# capacitor crossings are therefore corners of a configuration made here, which includes the
# project's configuration and adds nothing else.
cat > "$out/crossed.toml" <<EOF
include = "signoff/rodeye_pair.toml"

[[corner]]
name = "ss_cold_cap_bcs"
process = "ss"
vdd = 1.14
temp = 0
res = "wcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_cap_wcs"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
cap = "wcs"
hbt = "bcs"
EOF

# Case, configuration, corner, supply, temperature
cat > "$runs/cases" <<EOF
ff_70c_1v14 signoff/rodeye_pair.toml ff_hot 1.14 70
ff_0c_1v32 signoff/rodeye_pair.toml ff_hot 1.32 0
ss_70c_1v14 signoff/rodeye_pair.toml ss_cold 1.14 70
ss_0c_1v32 signoff/rodeye_pair.toml ss_cold 1.32 0
ss_cold_cap_bcs $out/crossed.toml ss_cold_cap_bcs 1.14 0
ff_hot_cap_wcs $out/crossed.toml ff_hot_cap_wcs 1.32 70
EOF

figures="step.peak_mv bandwidth.f3db_hz adaptation.corner_hz
levels.lowest_pixel_mv levels.highest_pixel_mv levels.widest_drop_mv levels.worst_buffer_mv
levels.lowest_amp_mv levels.lowest_load_mv levels.lowest_sink_ut
loop.receptor_pm_deg loop.range_pm_deg loop.range_gain loop.buffer_pm_deg dac.low_mv dac.high_mv"
benches="step bandwidth adaptation levels loop dac"

# Every run, two at a time. Both --at are given in every case, since a row's own at (the
# adaptation row's 70 C) would otherwise replace the case's temperature.
while read -r case config corner vdd temp; do
  mkdir -p "$runs/$case"
  for bench in $benches; do
    echo "$case $config $corner $vdd $temp $bench"
  done
done < "$runs/cases" | xargs -P 2 -L 1 sh -c '
  "${SIGNOFF:-signoff}" sim "$2" "$6" -j 1 --corner "$3" --samples 0 --at vdd="$4" --at temp="$5" \
    --out "$0/$1/$6" > "$0/$1/$6.out" 2>&1 || true
' "$runs"

status=0
python3 benches/crossed_table.py "$runs" $figures > "$out/table.md" || status=$?
cat "$out/table.md"
exit $status
