#!/bin/bash
# usage: signoff/crossings/run.sh OUT_DIR JOBS
# Runs the short benches at each crossing, the drawn cells extracted, and the mix bench a
# second time on the schematic (mix-schematic), since the gain must hold 7 dB there.
set -u
out=$1
jobs=$2
config=signoff/crossings/crossings.toml
corners=$(sed -n 's/^name = "\(.*\)"$/\1/p' "$config")
[ -n "$corners" ] || { echo "no corner in $config" >&2; exit 1; }
benches="mix mix-schematic lo_margin startup lo_drive lo_loop"
mkdir -p "$out"

# RUNS
for corner in $corners; do
  for bench in $benches; do
    echo "$corner $bench"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  case "$1" in
    *-schematic) name=${1%-schematic}; extra=--schematic ;;
    *) name=$1; extra= ;;
  esac
  signoff sim '"$config"' "$name" --corner "$0" $extra --out "'"$out"'/$0-$1" > "'"$out"'/$0-$1.log" 2>&1
  echo $? > "'"$out"'/$0-$1.status"'

# SUMMARY
# a run with no figure line for its bench and corner is a failure, whatever its status
summarise() {
  local failed=0
  for corner in $corners; do
    for bench in $benches; do
      log="$out/$corner-$bench.log"
      figures=$(grep -h "^${bench%-schematic} $corner:" "$log")
      if [ -z "$figures" ]; then
        echo "$bench $corner: no figures, status $(cat "$out/$corner-$bench.status"), see $log"
        failed=1
        continue
      fi
      case "$bench" in *-schematic) echo "$figures (schematic)" ;; *) echo "$figures (extracted core)" ;; esac
      grep -h "^row .*missed" "$log"
    done
  done
  return $failed
}

summarise > "$out/summary.txt"
status=$?
cat "$out/summary.txt"
exit $status
