#!/usr/bin/env bash
# Runs each block's shortest bench at the corner crossings that the specification's ranges allow
# and that the sign-off corners leave out. Not part of CI: the configuration is a scratch copy in
# build/crossings with extra corners, so the locked limits stay untouched.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
rm -rf "$out"
mkdir -p "$out"

limits="$out/crossings.limits.toml"
sed -n '1,/^\[\[corner\]\]/p' signoff/oveq.limits.toml | sed '$d' > "$limits"
cat >> "$limits" <<'CORNERS'
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = 0

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.7
temp = 70

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.7
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.9
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.7
temp = 70

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.9
temp = 0
CORNERS
sed -n '/^\[\[spec\]\]/,$p' signoff/oveq.limits.toml >> "$limits"

config="$out/crossings.toml"
sed "s#^include = .*#include = \"$limits\"#" signoff/oveq.toml > "$config"

corners=ss_cold,ff_hot_low,ss_passives_low,ff_passives_high,sf_hot,fs_cold
status=0
run() {
  signoff sim "$config" "$@" --corner "$corners" --out "$out/$1" 2>&1 | tee "$out/$1.log" | grep -E "^(row|$1 )" || status=1
}
run midband --at range_hi=0,1
run coverage
run replica
run powerup_bias --at range_hi=0,1 --at code=0,255
run powerup --at range_hi=0,1
run slicer
exit $status
