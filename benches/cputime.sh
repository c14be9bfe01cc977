#!/bin/sh
# Writes the CPU seconds used so far by the ngspice process that runs this script to file $1.
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
        ps -o times= -p "$pid" | tr -d ' ' > "$1"
        exit 0
    fi
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "no ngspice process above this script" >&2
exit 1
