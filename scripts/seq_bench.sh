#!/bin/sh
# Runs the sequencer testbench on each compiled view and sums the figures.
set -u

failures=0
unknown=0
for view in "$@"; do
    log="${view%.vvp}.log"
    if ! vvp -n "$view" > "$log" 2>&1 || ! grep -q '^seq_tb finished' "$log"; then
        echo "seq_bench: $view did not run to the end, see $log" >&2
        exit 1
    fi
    view_failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
    view_unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")
    grep -v ' = \|^seq_tb finished\|\$finish' "$log" | sed "s|^|$(basename "$view" .vvp): |"
    echo "$(basename "$view" .vvp): $view_failures failures, $view_unknown unknown outputs"
    failures=$((failures + view_failures))
    unknown=$((unknown + view_unknown))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
