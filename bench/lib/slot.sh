#!/bin/sh
# Run a command in one of N slots, so that the many short ngspice runs of the benches that share a sign-off
# run (osc, drift, model, quad) keep at most N processes on the cores at once, whatever each bench's own
# JOBS. Usage: sh bench/lib/slot.sh DIR N COMMAND [ARG ...]
# A slot is the lock (flock) on DIR/slotK, K = 0..N-1, held on file descriptor 9, which the command
# inherits: the slot is free again when the command ends, however it ends. The command is exec'd, so its exit
# status is this script's. A waiting run tries every slot, then waits up to 5 s on one of them (chosen by
# its process id and the round, so the waiting runs spread over the slots), and tries again.
set -u
if [ $# -lt 3 ]; then echo "slot.sh: usage: slot.sh DIR N COMMAND [ARG ...]" >&2; exit 2; fi
dir=$1; n=$2; shift 2
case $n in ''|*[!0-9]*) echo "slot.sh: N '$n' is not a whole number" >&2; exit 2 ;; esac
if [ "$n" -lt 1 ]; then echo "slot.sh: N must be at least 1" >&2; exit 2; fi
mkdir -p "$dir" || exit 2
round=0
while :; do
    k=0
    while [ "$k" -lt "$n" ]; do
        exec 9>"$dir/slot$k"
        if flock -n 9; then exec "$@"; fi
        k=$((k + 1))
    done
    exec 9>"$dir/slot$(( ($$ + round) % n ))"
    if flock -w 5 9; then exec "$@"; fi
    round=$((round + 1))
done
