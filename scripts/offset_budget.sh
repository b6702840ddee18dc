#!/usr/bin/env bash
# Offset budget of comparator 7
# Each group's share is the offset bench run on a copy of the project in which
# only that group's devices keep their mismatch (mm_ok=0 on every other device).
set -euo pipefail

output=${1:-build/offset-budget}
cores=${CORES:-6}
root=$(pwd)

# name, cell file, device-name pattern
groups=(
  "track_and_hold th.spice ."
  "references ladder.spice|bias.spice ."
  "preamplifier preamp.spice ^x(ma|mb|na|nb|mt|rl|cs)"
  "switches preamp.spice ^x(sa|sz|se)"
  "latch latch.spice ."
)

rm -rf "$output"
mkdir -p "$output"
for entry in "${groups[@]}"; do
  read -r name files pattern <<<"$entry"
  copy="$output/$name"

  # copy the tracked sources
  echo "offset_budget: $name: copying the project"
  mkdir -p "$copy"
  git ls-files -z | grep -zv '^build/' | rsync -a --from0 --files-from=- "$root" "$copy"

  # switch mismatch off outside the group
  for cell in "$copy"/cells/*.spice; do
    keep=""
    if [[ "$(basename "$cell")" =~ ^($files)$ ]]; then
      keep=$pattern
    fi
    awk -v keep="$keep" '
      /^x[a-z0-9_]+ .*(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)/ && !(keep != "" && $1 ~ keep) {
        split($0, parts, ";")
        rest = substr($0, length(parts[1]) + 1)
        sub(/[ \t]+$/, "", parts[1])
        print parts[1] " mm_ok=0" (rest != "" ? " " rest : "")
        next
      }
      { print }' "$cell" > "$cell.new"
    mv "$cell.new" "$cell"
  done
  echo "offset_budget: $name: $(grep -c 'mm_ok=0' "$copy"/cells/*.spice | awk -F: '{n += $2} END {print n}') devices without mismatch"

  # run the 30 samples
  (cd "$copy" && signoff sim signoff/flash.toml offset --schematic --corner tt -j "$cores" --out "$root/$output/$name.run" \
     | grep 'offset tt mismatch' | sed "s/^/offset_budget: $name: /")
done
