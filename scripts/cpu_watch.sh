#!/bin/sh
# ---------------------------------------------------------------------------
# cpu_watch.sh  samples the CPU time of every running ngspice
# ---------------------------------------------------------------------------
# Writes one line a sample and process: pid, CPU ticks so far, run folder.
# The last line of each pid holds its total, less at most one interval.
# Only runs whose folder lies under the current folder are sampled.
out=$1
interval=${2:-2}
if [ -z "$out" ]; then
    echo "usage: cpu_watch.sh FILE [SECONDS]" >&2
    exit 2
fi
root=$(pwd -P)
echo "ticks_per_second $(getconf CLK_TCK)" > "$out"
while :; do
    for pid in $(pgrep -x ngspice); do
        stat=$(cat /proc/$pid/stat 2>/dev/null) || continue
        folder=$(readlink /proc/$pid/cwd 2>/dev/null) || continue
        case "$folder" in
            "$root"/*) ;;
            *) continue ;;
        esac
        # utime and stime are fields 14 and 15, after the name in brackets
        ticks=$(echo "${stat##*) }" | awk '{print $12 + $13}')
        echo "$pid $ticks $folder" >> "$out"
    done
    sleep "$interval"
done
