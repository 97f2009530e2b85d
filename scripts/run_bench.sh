#!/bin/sh
# ---------------------------------------------------------------------------
# run_bench.sh  one bench at one corner, with its command and CPU time
# ---------------------------------------------------------------------------
# A failed run is kept and recorded like any other, so this script only
# fails when it cannot start. The body is one block, read whole before it
# runs, because sh reads a script as it goes and an edit during a long run
# would otherwise be executed from a shifted offset.
{
config=$1
bench=$2
corner=$3
folder=$4
if [ -z "$folder" ]; then
    echo "usage: run_bench.sh CONFIG BENCH CORNER FOLDER" >&2
    exit 2
fi

rm -rf "$folder"
mkdir -p "$folder"
command="signoff sim $config $bench --corner $corner --out $folder/sim"
echo "$command" > "$folder/command.txt"
date -u '+%Y-%m-%d %H:%M UTC' > "$folder/date.txt"
git log -1 --oneline > "$folder/commit.txt"
git diff --stat > "$folder/changes.txt"
git ls-files --others --exclude-standard > "$folder/untracked.txt"

# user and system CPU seconds of signoff and every simulator it starts
/usr/bin/time -f '%U %S' -o "$folder/cpu.txt" $command > "$folder/sim.log" 2>&1
echo $? > "$folder/status.txt"
exit 0
}
