#!/usr/bin/env bash
# One crossing of `make crossings`: signoff's output for CORNER:BENCH goes to
# build/crossings/CORNER_BENCH.out, and its exit status to .status beside it.
set -u
pair=$1
shift
corner=${pair%%:*}
bench=${pair##*:}
case $bench in
  mismatch) options="--samples 5" ;;
  headroom|buf_op) options="--schematic" ;;
  *) options="" ;;
esac
out=build/crossings/${corner}_${bench}
mkdir -p build/crossings
signoff sim benches/crossings.toml "$bench" --corner "$corner" $options "$@" --out "$out" \
  > "$out.out" 2>&1
echo $? > "$out.status"
