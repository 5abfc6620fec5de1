#!/bin/sh
# one run of each block's shortest bench at every crossing corner, on two cores
set -u
config=benches/crossings/twiq_crossings.toml
out=${1:-build/crossings}

signoff validate "$config" || exit 1
mkdir -p "$out"
status=0
for bench in window vco pump quadrature loop; do
    signoff sim "$config" "$bench" --out "$out/$bench" -j 2 > "$out/$bench.log" 2>&1 || status=1
    cat "$out/$bench.log"
done

# a missing table means a bench that never ran
for bench in window vco pump quadrature loop; do
    table="$out/$bench/spec/table.md"
    if [ -f "$table" ]; then cat "$table"; else echo "no results for $bench in $out"; status=1; fi
done
exit $status
