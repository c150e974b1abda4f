#!/bin/sh
# ----------------------------------------------------------------------------
# cpu_seconds.sh -- write an ngspice script that prints its CPU time
# ----------------------------------------------------------------------------
# ngspice keeps no CPU time in a vector and drops the output of its shell
# command, so the figure is written as a script for the deck to source.
# The ngspice process is found by walking up from this shell.

script=$1

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat "/proc/$pid/comm")" != ngspice ]; do
    pid=$(awk '{ print $4 }' "/proc/$pid/stat")
done
if [ "$pid" -le 1 ]; then
    echo "cpu_seconds.sh: no ngspice process above $$" >&2
    exit 1
fi

mkdir -p "$(dirname "$script")"
awk -v ticks="$(getconf CLK_TCK)" '{
    printf "cpu seconds\n.control\necho cpu_s = %.2f\n.endc\n", ($14 + $15) / ticks
}' "/proc/$pid/stat" > "$script"
