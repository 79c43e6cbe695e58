#!/bin/sh
# Icarus runs of the sequencer testbench and reset test
set -eu

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    mkdir -p build
    work=$(mktemp -d build/sequencer.XXXXXX)
fi

run() {
    top=$1
    shift
    iverilog -g2012 -o "$work/$top.vvp" -s "$top" rtl/mixer_sequencer.sv "$@"
    vvp -n "$work/$top.vvp" > "$work/$top.log"
}

# Read NAME from the last "NAME = N" line of a log
count() {
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
    if [ -z "$value" ]; then
        echo "sequencer.sh: no count of $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

run tb_mixer_sequencer tb/tb_mixer_sequencer.sv
run tb_mixer_sequencer_reset tb/tb_mixer_sequencer_reset.sv

failures=$(count failures "$work/tb_mixer_sequencer.log")
unknowns=$(count reset_unknowns "$work/tb_mixer_sequencer_reset.log")

grep -h -e '^FAIL' -e '^UNKNOWN' "$work/tb_mixer_sequencer.log" "$work/tb_mixer_sequencer_reset.log" | head -n 20 >&2 || true

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
