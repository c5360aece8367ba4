#!/usr/bin/env bash
# Map a small design onto each Liberty file with Yosys and abc
set -euo pipefail

usage() {
    echo "usage: yosys/map.sh [--pending LIST] [--design FILE] LIBERTY..." >&2
    exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
pending=
design=$root/tests/cases/mapping/compare4.v
while [[ $# -gt 0 && $1 == --* ]]; do
    [[ $# -ge 2 ]] || usage
    case $1 in
        --pending) pending=$2 ;;
        --design) design=$2 ;;
        *) usage ;;
    esac
    shift 2
done
[[ $# -ge 1 ]] || usage

out=${MAPPING_OUT:-$root/build/mapping}
kiln=${KILN:-$root/build/target/release/kiln}

for file in "$design" $pending; do
    if [[ ! -f $file ]]; then
        echo "map: $file: no such file" >&2
        exit 1
    fi
done
if [[ ! -x $kiln ]]; then
    echo "map: no Kiln binary at $kiln (make build)" >&2
    exit 1
fi
if ! command -v yosys >/dev/null; then
    echo "map: no yosys on PATH" >&2
    exit 1
fi

# the reason of a library's row in the list, empty where it has none
reason_of() {
    local key=$1 rows
    rows=$(awk -v key="$key" '$1 == key' "$pending")
    if [[ -z $rows ]]; then
        return 0
    fi
    if [[ $(wc -l <<<"$rows") -gt 1 ]]; then
        echo "map: FAIL $pending holds $key more than once" >&2
        return 1
    fi
    local reason
    reason=$(awk '{ $1 = ""; sub(/^ +/, ""); print }' <<<"$rows")
    if [[ $(wc -w <<<"$reason") -lt 3 ]]; then
        echo "map: FAIL the row of $key in $pending gives no reason of three words or more" >&2
        return 1
    fi
    echo "$reason"
}

map_one() {
    local liberty=$1
    if [[ ! -f $liberty ]]; then
        echo "map: $liberty: no such file" >&2
        return 1
    fi

    # A mapping onto a cell with no timing group is no pass, whatever the list says, because STA
    # would time nothing through it.
    local untimed
    if ! untimed=$("$kiln" untimed "$liberty" 2>&1); then
        echo "$untimed" >&2
        echo "map: FAIL $liberty holds a cell with no timing group, or cannot be read" >&2
        return 1
    fi

    local key reason=
    key=kiln:mapping:$(basename "$liberty" .lib)
    if [[ -n $pending ]]; then
        reason=$(reason_of "$key") || return 1
    fi

    mkdir -p "$out"
    local stem
    stem=$out/$(basename "$liberty" .lib).$(basename "$design" .v)
    rm -f "$stem.v" "$stem.stat" "$stem.log"

    # abc hangs when TERM is unset or dumb and TMPDIR is long, so it gets a short
    # private folder, which also takes the scl cache and any abc leftovers with it.
    local work status=0
    work=$(mktemp -d /tmp/kiln-map.XXXXXX)
    LIBERTY=$liberty DESIGN=$design STEM=$stem TMPDIR=$work \
        yosys -q -l "$stem.log" -c "$root/yosys/map.tcl" </dev/null || status=$?
    rm -rf "$work"

    # A row excuses only abc's own failure on the library, never a failure elsewhere in the flow.
    if [[ $status -ne 0 ]]; then
        if [[ -n $reason ]] && grep -q '^ERROR: ABC' "$stem.log"; then
            echo "map: OPEN $liberty does not map (log in $stem.log), as $pending lists: $reason"
            return 0
        fi
        echo "map: FAIL $liberty (log in $stem.log)" >&2
        return 1
    fi
    if [[ -n $reason ]]; then
        echo "map: FAIL $liberty maps, but $pending lists it as unmet: remove the row of $key" >&2
        return 1
    fi
    echo "map: PASS $liberty ($(awk '$NF == "cells" { print $1; exit }' "$stem.stat") cells)"
}

failed=0
for liberty in "$@"; do
    map_one "$liberty" || failed=1
done

# every row of the list must name a library mapped here
if [[ -n $pending ]]; then
    for key in $(awk '$1 ~ /^kiln:mapping:/ { print $1 }' "$pending"); do
        found=0
        for liberty in "$@"; do
            if [[ $key == "kiln:mapping:$(basename "$liberty" .lib)" ]]; then
                found=1
            fi
        done
        if [[ $found -eq 0 ]]; then
            echo "map: FAIL $pending lists $key, which names no library mapped here: remove the row" >&2
            failed=1
        fi
    done
fi
exit $failed
