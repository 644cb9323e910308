#!/usr/bin/env bash
# Stage timer
set -euo pipefail
name=$1
shift
[ "${1:-}" = "--" ] && shift
mkdir -p build
echo "== stage $name: $*"
start=$(date +%s.%N)
status=0
"$@" || status=$?
end=$(date +%s.%N)

# Add up the children's user and system time
times > build/.stage-times
cpu=$(tail -n 1 build/.stage-times | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] } print total }')
awk -v name="$name" -v wall="$(awk -v a="$start" -v b="$end" 'BEGIN { print b - a }')" -v cpu="$cpu" -v status="$status" \
  'BEGIN { printf "%-10s wall %8.1f s  cpu %8.1f s  (%.1f core-min)  exit %d\n", name, wall, cpu, cpu / 60, status }' | tee -a build/stages.txt
exit "$status"
