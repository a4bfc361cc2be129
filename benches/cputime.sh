#!/bin/sh
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' /proc/$pid/stat)
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15) / ticks}' /proc/$pid/stat
    exit 0
  fi
done
echo "cputime.sh: no ngspice above this process" >&2
exit 1
