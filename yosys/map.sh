#!/usr/bin/env bash
# Map a small design onto one Liberty file with Yosys and abc
set -euo pipefail

if [[ $# -lt 1 || $# -gt 2 ]]; then
    echo "usage: yosys/map.sh LIBERTY [DESIGN]" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
liberty=$1
design=${2:-$root/tests/cases/mapping/compare4.v}
out=${MAPPING_OUT:-$root/build/mapping}

for file in "$liberty" "$design"; do
    if [[ ! -f $file ]]; then
        echo "map: $file: no such file" >&2
        exit 1
    fi
done

mkdir -p "$out"
stem=$out/$(basename "$liberty" .lib).$(basename "$design" .v)
rm -f "$stem.v" "$stem.stat" "$stem.log"

# abc hangs when TERM is unset or dumb and TMPDIR is long, so it gets a short
# private folder, which also takes the scl cache and any abc leftovers with it.
work=$(mktemp -d /tmp/kiln-map.XXXXXX)
trap 'rm -rf "$work"' EXIT

if ! LIBERTY=$liberty DESIGN=$design STEM=$stem TMPDIR=$work \
        yosys -q -l "$stem.log" -c "$root/yosys/map.tcl" </dev/null; then
    echo "map: FAIL $liberty (log in $stem.log)" >&2
    exit 1
fi
echo "map: PASS $liberty ($(awk '$NF == "cells" { print $1; exit }' "$stem.stat") cells)"
