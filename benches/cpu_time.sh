#!/bin/sh
# =============================================================================
# cpu_time.sh   CPU time of the calling ngspice process
# =============================================================================

# Called through ngspice's shell command, so the simulator is an ancestor.
pid=$PPID
for step in 1 2 3 4 5; do
    name=$(cat /proc/$pid/comm 2>/dev/null)
    [ "$name" = ngspice ] && break
    pid=$(awk '{ print $4 }' /proc/$pid/stat 2>/dev/null)
done
if [ "$name" != ngspice ]; then
    echo "cpu_time: no ngspice process above this shell" >&2
    exit 1
fi
ticks=$(getconf CLK_TCK)
awk -v ticks="$ticks" '{ printf "cpu_s = %.1f\n", ($14 + $15) / ticks }' /proc/$pid/stat
