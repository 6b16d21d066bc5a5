#!/usr/bin/env bash
# builds the logic as a d_cosim shared object with Verilator (ngspice vlnggen)
# usage: cosim/build.sh [output folder, default build/cosim]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"

controller="$root/rtl/medal_ctrl.sv"
output="$(mkdir -p "${1:-$root/build/cosim}" && cd "${1:-$root/build/cosim}" && pwd)"

# hashes of the sources this script reads, taken before the build and kept beside the
# product. The loop benches copy the product in place of a build while every hash matches.
sources=(rtl/medal_cosim.sv rtl/medal_ctrl.sv cosim/build.sh)
rm -f "$output/medal_cosim.sha256"
hashes="$(cd "$root" && sha256sum "${sources[@]}")"

# vlnggen names its product after a .v source and refuses a folder holding stale
# headers, so it runs in a clean folder and the product is renamed
work="$output/vlnggen"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
ngspice vlnggen -- -Wno-fatal --top-module medal_cosim \
    "$root/rtl/medal_cosim.sv" "$controller" > vlnggen.log 2>&1 || true
if [ ! -f .so ]; then
    tail -20 vlnggen.log >&2
    echo "vlnggen made no shared object" >&2
    exit 1
fi
mv .so "$output/medal_cosim.so"
echo "$hashes" > "$output/medal_cosim.sha256"
echo "built $output/medal_cosim.so from $controller"
