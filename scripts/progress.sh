#!/usr/bin/env bash
# Usage: scripts/progress.sh CONFIG BENCH CORNER
set -euo pipefail
config=$1 bench=$2 corner=$3
name=$(basename "$config" .toml)
log=build/signoff/$name.sim.$bench/spec/$bench/$corner/command.log
mkdir -p build/progress
rm -f "$log"
signoff sim "$config" "$bench" --corner "$corner" > "build/progress/$bench.$corner.txt" 2>&1 &
sim=$!

# Progress lines from the bench's own log while signoff holds its output
tail -F -n +1 --pid=$sim "$log" 2>/dev/null | grep --line-buffered ": period " || true

status=0
wait $sim || status=$?
cat "build/progress/$bench.$corner.txt"
exit $status
