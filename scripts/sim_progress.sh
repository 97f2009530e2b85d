#!/bin/sh
# ---------------------------------------------------------------------------
# sim_progress.sh  progress of the main run while it simulates
# ---------------------------------------------------------------------------
# usage: sh scripts/sim_progress.sh RUN_FOLDER PID [SECONDS]
# Prints the step that runs and how far it is, every SECONDS (30) until
# process PID ends.

folder=$1
pid=$2
every=${3:-30}
if [ -z "$folder" ] || [ -z "$pid" ]; then
    echo "usage: sh scripts/sim_progress.sh RUN_FOLDER PID [SECONDS]" >&2
    exit 2
fi

last=""
# running FILE: an ngspice run of that deck is still going
running() {
    pgrep -f "ngspice -b .*$folder/$1" > /dev/null 2>&1
}
while kill -0 "$pid" 2>/dev/null; do
    sleep "$every"
    if [ -f "$folder/model_codes.txt" ]; then
        step="model: done, writing the report"
    elif [ -f "$folder/lumpa_model.vvp" ]; then
        step="model: the 64 levels in Icarus"
    elif [ -f "$folder/staircase.log" ]; then
        # ngspice reports each accepted time point as a reference value
        now=$(grep -o 'Reference value : *[-0-9.e+]*' "$folder/staircase.log" 2>/dev/null | tail -n 1 | awk '{print $NF}')
        if [ -n "$now" ]; then
            step=$(awk -v t="$now" 'BEGIN { printf "transistor staircase: %.2f us simulated", t * 1e6 }')
        else
            step="transistor staircase: operating point"
        fi
        # the model's block runs go on beside it
        if running model_residue.sp; then
            step="$step; block runs: held levels through the six stages"
        elif running model_thresholds.sp; then
            step="$step; block runs: comparator trip points"
        elif [ -f "$folder/model_thresholds.log" ]; then
            step="$step; block runs: done"
        fi
    else
        step="setting up"
    fi
    if [ "$step" != "$last" ] || [ -z "${step##transistor staircase: [0-9]*}" ]; then
        echo "$(date +%H:%M:%S)  $step"
        last=$step
    fi
done
