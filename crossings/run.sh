#!/usr/bin/env bash
# Crossing corners of the mixer, run by hand and never in CI
# Usage: crossings/run.sh [BENCH ...]   (default: every bench below)
#        crossings/run.sh --table        (the table of the last runs, nothing rerun)
set -uo pipefail
cd "$(dirname "$0")/.."
export OMP_NUM_THREADS=1 TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

config=crossings/mixer_crossings.toml
out=build/crossings
cases="slow_cold_typ fast_hot_lowvdd ff_passives_high ss_passives_low"
blocks="gm_block lo_driver_block vcm_block startup stability sequencer_cells noise bank_alias"
table_only=
if [ "${1:-}" = --table ]; then
    table_only=1
    shift
fi
benches=${*:-tones $blocks}

# Figures to print for each bench, as FIGURE or FIGURE:ROW
declare -A figures=(
    [gm_block]="gm_ms:gm_spread cleak_770_ff:leakage_770 cleak_470_ff:leakage_470 ro_kohm ctap_ff idd_ma"
    [lo_driver_block]="lo_gap_ps:lo_gap edge_ps:lo_edges sint_margin_ps sint_break_ps"
    [vcm_block]="zmax_ohm:vcm_impedance vcm_v"
    [startup]="settle_ns:startup"
    [stability]="phase_margin_deg:stability pm_ref_deg:reference_loop pm_gm_deg pm_vcm_deg pm_vcm_idle_deg"
    [sequencer_cells]="wrong_samples:sequencer_table clk_to_out_ns"
    [noise]="nf_db:noise_figure gm_ms"
    [bank_alias]="rejection_db wanted_mv"
    [tones]="gain_db:function drop_large_db:drop_large drop_blocked_db:drop_blocked sint_edge_early sint_edge_late
        int_arrival_early_ns:int_arrival_early int_arrival_late_ns:int_arrival_late"
)

# Job list, the long whole-circuit runs first
jobs=$out/jobs
if [ -z "$table_only" ]; then
    make -s all || exit 1
    mkdir -p "$out"
    : > "$jobs"
    for bench in $benches; do
        # tones at 667 MHz, where a slow integrate line nears the next latch closing
        if [ "$bench" = tones ]; then
            echo "$bench tt flo=667e6" >> "$jobs"
            echo "$bench ss_cold flo=667e6" >> "$jobs"
        fi
        if [ "$bench" != tones ]; then
            for corner in $cases; do
                echo "$bench $corner" >> "$jobs"
            done
        fi
    done
fi

# Two runs at a time, one core each
run_one() {
    bench=$1 corner=$2 at=${3:-}
    name=${bench}_$corner
    set -- signoff sim -j 1 "$config" "$bench" --corner "$corner" --out "$out/$name"
    [ -n "$at" ] && set -- "$@" --at "$at"
    start=$(date +%s)
    { echo "command: $*"; "$@"; echo "exit: $?"; } > "$out/$name.log" 2>&1
    echo "seconds: $(( $(date +%s) - start ))" >> "$out/$name.log"
}
export -f run_one
export config out
if [ -z "$table_only" ]; then
    xargs -P 2 -L 1 bash -c 'run_one "$@"' _ < "$jobs"
fi

# One line per bench, case and figure
printf '%-16s %-18s %-24s %12s  %-28s %-8s %s\n' bench case figure value limit status seconds
while read -r bench corner at; do
    log=$out/${bench}_$corner.log
    case=$corner${at:+,$at}
    seconds=$(sed -n 's/^seconds: //p' "$log")
    for item in ${figures[$bench]}; do
        figure=${item%%:*}
        row=${item#*:}
        [ "$row" = "$item" ] && row=
        value=$(sed -n "s/^$bench $corner[^:]*: //p" "$log" | tr ',' '\n' | sed -n "s/^ *$figure=//p" | tail -1)
        limit=- status=-
        if [ -n "$row" ]; then
            line=$(grep "^row $row, " "$log" | grep -E " at $corner( |\$)" | tail -1)
            limit=$(sed -n 's/.*(\(.*\)) at .*/\1/p' <<< "$line")
            status=$(sed -n 's/^row [^,]*, \([a-z]*\) .*/\1/p' <<< "$line")
        fi
        printf '%-16s %-18s %-24s %12s  %-28s %-8s %s\n' \
            "$bench" "$case" "$figure" "${value:-none}" "${limit:--}" "${status:-none}" "$seconds"
    done
done < "$jobs"
