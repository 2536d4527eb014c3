#!/bin/sh
# Run from a deck's .control as `shell sh $ROOT/scripts/ngspice_cpu.sh`. ngspice expands every $ in
# its own control language, so the walk up to the ngspice process is done here.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/$pid/stat 2>/dev/null || echo 1)
done
if [ "$pid" -le 1 ]; then
    echo "ngspice_cpu: no ngspice process above this shell" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ printf "\nngspice_user_cpu_s = %.2f\n", $14 / tick }' /proc/$pid/stat
