#!/usr/bin/env bash
# Stands in for the sign-off fault check of gain_stage_straight, which counts a network that does
# not oscillate as an unmeasured row rather than a failed one (see signoff/pending). The fault is
# caught when, with the patch applied to a copy, neither range oscillates at the typical corner.
# The patch edits the schematic and leaves the drawn core alone, so the copy is simulated as
# schematic.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

(cd "$root" && git ls-files -z --cached --others --exclude-standard | tar --null --ignore-failed-read -T - -cf - 2>/dev/null) | tar -xf - -C "$copy"
cd "$copy"
patch -p1 --batch --forward --quiet < tests/faults/gain_stage_straight.patch

signoff sim signoff/oveq.toml midband --corner tt --at range_hi=0,1 --schematic --out build/standin > standin.log 2>&1 || true
dead=$(grep -c "^midband tt range_hi=[01].0: .*oveq_measure: vi: 0 whole cycles found" standin.log || true)
if [ "$dead" -ne 2 ]; then
  echo "fault gain_stage_straight: not caught; midband with the fault gave:"
  grep "^midband" standin.log || tail -n 5 standin.log
  exit 1
fi
echo "fault gain_stage_straight: caught, neither range oscillates with the gain stage wired straight"
