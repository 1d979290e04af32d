#!/bin/sh
# Prints the CPU seconds used so far by the ngspice process that runs this through its shell command.
pid=$PPID
while [ "$pid" -gt 1 ]; do
  case $(cat /proc/$pid/comm) in ngspice*) break;; esac
  pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
  echo "error: cpu_seconds.sh was not started by ngspice"
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "deck_cpu_s = %.2f\n", ($12 + $13) / tick }' /proc/$pid/stat
