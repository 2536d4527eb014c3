#!/bin/sh
# Usage: scripts/crossings.sh [--only BENCH] CORNER...

config=benches/crossings.toml
benches="bias int1_ac int2_ac cmp dac seq_check offset"
status=0
only=

if [ "${1:-}" = --only ]; then
    only=$2
    shift 2
fi
if [ $# -eq 0 ]; then
    echo "crossings: name at least one corner of $config" >&2
    exit 2
fi
mkdir -p runs/crossings

run() {
    corner=$1
    bench=$2
    shift 2
    [ -z "$only" ] || [ "$only" = "$bench" ] || return 0
    log=runs/crossings/$corner.$bench.txt
    command="signoff sim $config $bench --corner $corner --samples 0 -j 1${*:+ $*}"
    {
        echo "# Written by scripts/crossings.sh: $command, $(date -u '+%F %H:%M')"
        $command --out build/crossings/$corner.$bench 2>&1
        code=$?
        echo "# exit status $code"
    } > "$log"
    cat "$log"
    tail -n 1 "$log" | grep -q "status 0$" || status=1
}

for corner in "$@"; do
    for bench in $benches; do
        run "$corner" "$bench"
    done

    # -6 DBFS SWING AT THE PASSIVES-AGAINST-TRANSISTORS CROSSING
    # The sine takes the full scale that the offset bench read at the same corner. The lowest k2/k1
    # of the ranges (about 1.19) is here too, so the model bench runs once at this corner.
    if [ "$corner" = ss_cold_rclow ]; then
        run "$corner" model
        run "$corner" ota_range
        [ -z "$only" ] || [ "$only" = swing ] || continue
        full_scale=$(sed -n 's/.*fs_v=\([-0-9.eE+]*\).*/\1/p' "runs/crossings/$corner.offset.txt" | head -n 1)
        if [ -z "$full_scale" ]; then
            echo "crossings: no fs_v in runs/crossings/$corner.offset.txt, swing not run" >&2
            status=1
        else
            run "$corner" swing --at "fs_v=$full_scale"
        fi
    fi
done
exit $status
