#!/bin/sh
# usage: scripts/bias_sweep.sh RUN_DIR TABLE
set -u

if [ $# -ne 2 ]; then
    echo "usage: $0 RUN_DIR TABLE" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
run=$1
table=$2
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
failed=0

mkdir -p "$run" || exit 1
run=$(cd "$run" && pwd)
cp "$root/spice/spiceinit" "$run/.spiceinit" || exit 1

# per-corner include of model sections, temperature and rail
write_corner() {
    mos=$1 passive=$2 temp=$3 vbias=$4
    {
        echo ".lib $models/cornerHBT.lib hbt_$passive"
        echo ".lib $models/cornerMOShv.lib mos_$mos"
        echo ".lib $models/cornerMOSlv.lib mos_$mos"
        echo ".lib $models/cornerRES.lib res_$passive"
        echo ".lib $models/cornerCAP.lib cap_$passive"
        echo ".temp $temp"
        [ "$vbias" = - ] || echo ".param vbias_set=$vbias"
    } > "$run/corner.inc"
}

passive_of() {
    case $1 in
        ss) echo wcs ;;
        tt) echo typ ;;
        ff) echo bcs ;;
    esac
}

# value of one printed figure, empty when missing
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$1"
}

# one deck, its figures on one line
run_deck() {
    deck=$1 log=$2
    shift 2
    (cd "$run" && ngspice -b "$root/benches/blocks/$deck.sp" > "$log" 2>&1)
    status=$?
    line=""
    flag=""
    for name in "$@"; do
        value=$(figure "$run/$log" "$name")
        if [ -z "$value" ]; then
            value=missing
            failed=1
        fi
        line="$line $(printf '%12s' "$value")"
        if [ "$name" = failed_steps ] && [ "$value" != missing ] && awk -v v="$value" 'BEGIN { exit !(v > 0) }'; then
            flag="  operating point failed at some vbias"
            failed=1
        fi
        if [ "$name" = final_ok ] && [ "$value" != missing ] && awk -v v="$value" 'BEGIN { exit !(v < 0.5) }'; then
            flag="  final current more than 5% from the operating point"
            failed=1
        fi
    done
    if [ $status -ne 0 ] || grep -q "tran simulation(s) aborted\|failed!" "$run/$log"; then
        line="$line  run failed"
        failed=1
    fi
    echo "$line$flag"
}

# safe-operating-area messages from warn=1, counted by limit and instance
warnings() {
    grep "has exceeded" "$1" |
        awk '{ for (f = 1; f < NF; f++) if ($f == "exceeded") { split($(f + 1), limit, "="); key = limit[1] " " $2; if (!(key in count)) order[++n] = key; count[key]++ } }
             END { if (n == 0) printf "none"; for (k = 1; k <= n; k++) printf "%s%s (%d)", (k > 1 ? ", " : ""), order[k], count[order[k]] }'
}

vbias_figures="stage1_ma stage2_ma stage1_spread_pct stage2_spread_pct vbias_ma npn_vce_max hv_vgs_max hv_vgd_max hv_vds_max hv_vgb_max hv_vdb_max hv_vsb_max failed_steps standing_na_max"
startup_figures="op_stage1_ma op_stage2_ma in_band_us settle_us final_error_pct final_ok hv_vgs_max hv_vgd_max hv_vds_max"

{
    echo "Made by make r2 (scripts/bias_sweep.sh) from the block testbenches in benches/blocks, on the"
    echo "schematic, with both stages as the load."
    echo
    echo "bias block sweep, vbias 3.0 to 3.6 V (bias_vbias)"
    echo
    printf '%-4s %5s' corner temp
    for name in $vbias_figures; do printf ' %12s' "$name"; done
    echo
    for process in ss tt ff; do
        for temp in -40 27 125; do
            write_corner $process "$(passive_of $process)" $temp -
            log=vbias_${process}_$temp.log
            printf '%-4s %5s' $process $temp
            run_deck bias_vbias $log $vbias_figures
            echo "     warnings: $(warnings "$run/$log")"
        done
    done

    echo
    echo "start-up, 10 us ramp of vbias (bias_startup)"
    echo
    printf '%-4s %5s %5s' corner temp vbias
    for name in $startup_figures; do printf ' %12s' "$name"; done
    echo
    for case in "ss -40 3.0" "ss -40 3.6" "ff 125 3.0" "ff 125 3.6" "tt 27 3.3"; do
        set -- $case
        write_corner $1 "$(passive_of $1)" $2 $3
        log=startup_$1_$2_$3.log
        printf '%-4s %5s %5s' $1 $2 $3
        run_deck bias_startup $log $startup_figures
        echo "     warnings: $(warnings "$run/$log")"
    done

} > "$table.tmp"

mv "$table.tmp" "$table"

grep -q "missing\|run failed\|final current\|operating point failed" "$table" && failed=1
exit $failed
