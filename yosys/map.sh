#!/usr/bin/env bash
# Map a small design onto one Liberty file with Yosys and abc
set -euo pipefail

usage() {
    echo "usage: yosys/map.sh [--pending LIST] LIBERTY [DESIGN]" >&2
    exit 2
}

pending=
if [[ ${1:-} == --pending ]]; then
    [[ $# -ge 2 ]] || usage
    pending=$2
    shift 2
fi
if [[ $# -lt 1 || $# -gt 2 ]]; then
    usage
fi

root=$(cd "$(dirname "$0")/.." && pwd)
liberty=$1
design=${2:-$root/tests/cases/mapping/compare4.v}
out=${MAPPING_OUT:-$root/build/mapping}
kiln=${KILN:-$root/build/target/release/kiln}

for file in "$liberty" "$design" $pending; do
    if [[ ! -f $file ]]; then
        echo "map: $file: no such file" >&2
        exit 1
    fi
done
if [[ ! -x $kiln ]]; then
    echo "map: no Kiln binary at $kiln (make build)" >&2
    exit 1
fi

# A mapping onto a cell with no timing group is no pass, whatever the list says, because STA
# would time nothing through it.
if ! untimed=$("$kiln" untimed "$liberty" 2>&1); then
    echo "$untimed" >&2
    echo "map: FAIL $liberty holds a cell with no timing group, or cannot be read" >&2
    exit 1
fi

# the row of this library in the list of unmet figures, if any
key=kiln:mapping:$(basename "$liberty" .lib)
row=
reason=
if [[ -n $pending ]]; then
    row=$(awk -v key="$key" '$1 == key' "$pending")
    reason=$(awk '{ $1 = ""; sub(/^ +/, ""); print }' <<<"$row")
    if [[ -n $row && -z $reason ]]; then
        echo "map: FAIL the row of $key in $pending gives no reason" >&2
        exit 1
    fi
fi

mkdir -p "$out"
stem=$out/$(basename "$liberty" .lib).$(basename "$design" .v)
rm -f "$stem.v" "$stem.stat" "$stem.log"

# abc hangs when TERM is unset or dumb and TMPDIR is long, so it gets a short
# private folder, which also takes the scl cache and any abc leftovers with it.
work=$(mktemp -d /tmp/kiln-map.XXXXXX)
trap 'rm -rf "$work"' EXIT

if ! LIBERTY=$liberty DESIGN=$design STEM=$stem TMPDIR=$work \
        yosys -q -l "$stem.log" -c "$root/yosys/map.tcl" </dev/null; then
    if [[ -n $row ]]; then
        echo "map: OPEN $liberty does not map (log in $stem.log), as $pending lists: $reason"
        exit 0
    fi
    echo "map: FAIL $liberty (log in $stem.log)" >&2
    exit 1
fi
if [[ -n $row ]]; then
    echo "map: FAIL $liberty maps, but $pending lists it as unmet: remove the row of $key" >&2
    exit 1
fi
echo "map: PASS $liberty ($(awk '$NF == "cells" { print $1; exit }' "$stem.stat") cells)"
