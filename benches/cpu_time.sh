#!/bin/sh
# Prints the CPU time (user + system) of the ngspice process that runs this script from its .control
# block (`shell sh $ROOT/benches/cpu_time.sh`), as the figure cpu_s. It walks up the process tree to
# the first ngspice; without one it says so and prints no figure.
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
    awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / hz}' /proc/"$pid"/stat
    exit 0
  fi
  pid=$(awk '{print $4}' /proc/"$pid"/stat)
done
echo "cpu_time.sh: no ngspice process above this script" >&2
exit 1
