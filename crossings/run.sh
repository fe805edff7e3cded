#!/bin/sh
# one bench at one corner of crossings/jamix.toml: build/crossings/BENCH.CORNER.log, its exit code last
bench=$1
corner=$2
out=build/crossings/$bench.$corner
${SIGNOFF:-signoff} sim crossings/jamix.toml "$bench" --corner "$corner" --samples 0 -j 1 --out "$out" > "$out.log" 2>&1
echo "exit $?" >> "$out.log"
echo "$bench at $corner: $(tail -1 "$out.log")"
