#!/usr/bin/env bash
# Steps the reference current by 10 % after the oscillator has settled, at each range end and
# corner, and plots the envelope. Not part of CI: the bench lives in a scratch copy of the
# configuration in build/loop_step.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/loop_step
rm -rf "$out"
mkdir -p "$out"
config="$out/loop_step.toml"
cp signoff/oveq.toml "$config"
cat >> "$config" <<'BENCH'

[[bench]]
name = "iref_step"
deck = "benches/iref_step.sp"
BENCH
signoff sim "$config" iref_step --corner tt,slow,fast --at range_hi=0,1 --at code=0,255 --out "$out/run"
python3 python/plot_step.py "$out/run/spec/iref_step" doc/iref_step.png
