#!/bin/sh
# Run one Icarus simulation and require its result line

set -u
vvp_file=$1
log_file=$2
result=$3
shift 3

# Stream the log while keeping the simulator's exit status
status_file=$log_file.status
rm -f "$log_file" "$status_file"
{ vvp -n "$vvp_file" "$@"; echo $? > "$status_file"; } | tee "$log_file"

status=$(cat "$status_file" 2>/dev/null || echo missing)
if [ "$status" != 0 ]; then
  echo "$vvp_file: simulation exited with status $status" >&2
  exit 1
fi

# A bench that stops before its summary must fail, never read as zero
lines=$(grep -Ec "^$result = [0-9]+\$" "$log_file")
if [ "$lines" != 1 ]; then
  echo "$vvp_file: expected one '$result = N' line, found $lines" >&2
  exit 1
fi
