#!/usr/bin/env bash
# range crossings on the schematic and on the extracted core, into one record
set -u
folder=$1
record=$2
shift 2
corners=("$@")
benches="sp noise oppoint testpin opensel"
mkdir -p "$folder" "$(dirname "$record")"

# RECORD_ONLY=1 writes the record from an earlier run's output
for view in schematic extracted; do
  [ "${RECORD_ONLY:-0}" = 1 ] && break
  flag=""
  [ "$view" = schematic ] && flag="--schematic"
  for corner in "${corners[@]}"; do
    signoff sim -j "${JOBS:-2}" benches/crossings.toml $benches $flag --corner "$corner" --samples 0 --out "$folder/${view}_$corner"
    status=$?
    [ $status -eq 0 ] || echo "signoff sim exited with $status at $corner ($view)"
  done > "$folder/$view.txt" 2>&1
done

table() {
  python3 scripts/record.py "$@" --drop = --failed < "$folder/$view.txt" || exit 1
  echo
}

for view in schematic extracted; do
  source="the schematic"
  flag=" --schematic"
  if [ "$view" = extracted ]; then
    source="the extracted core"
    flag=""
  fi
  run="signoff sim benches/crossings.toml BENCH$flag --corner CORNER --samples 0"
  table sp --title "Range crossings, S-parameters, $view" --run "$run" --source "$source" \
    --figures s21_min_db s11_max_db s22_max_db k_min delta_max encirclements
  table noise --title "Range crossings, noise figure, $view" --run "$run" --source "$source" --figures nf_db
  table oppoint --title "Range crossings, operating points, $view" --run "$run" --source "$source" \
    --figures vce_min stage1_ma stage2_ma
  table testpin --title "Range crossings, test pin, $view" --run "$run" --source "$source" --figures err1_pct err2_pct
  table opensel --title "Range crossings, open select pins, $view" --run "$run" --source "$source" --figures en_max_v

  echo "Rows missed on $source"
  echo "-----------------------------------"
  echo
  if grep -q -E "missed|exited" "$folder/$view.txt"; then
    grep -E "missed|exited" "$folder/$view.txt" | sed 's/^/- /'
  else
    echo "None."
  fi
  echo
done > "$record"
