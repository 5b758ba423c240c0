#!/usr/bin/env bash
# One bench at one corner through signoff, its phases on the terminal while it runs:
#
#   flow/sim.sh CONFIG BENCH CORNER        (SIGNOFF: the signoff command, default signoff)
#
# `signoff sim` writes a bench's output only to its command.log (build/signoff/NAME.sim.BENCH/
# spec/BENCH/CORNER/command.log, NAME the configuration's file name) and prints its own result
# when the bench ends. This prints each `# phase:` line of that log as it appears, then
# signoff's own output, and exits with signoff's exit status (a failed bench fails make).
# signoff runs in the foreground (Ctrl-C stops it); the log is followed by `tail -F` in the
# background until a stand-in process, ended once signoff is done, is gone (tail --pid), so
# that tail reads the log to its end first. A bench with several samples a corner (dcc) has a
# log a sample: the first one found is followed.
set -uo pipefail
if [ $# -ne 3 ]; then
    echo "usage: flow/sim.sh CONFIG BENCH CORNER" >&2
    exit 2
fi
config=$1 bench=$2 corner=$3
signoff=${SIGNOFF:-signoff}
spec=build/signoff/$(basename "$config" .toml).sim.$bench/spec/$bench
work=$(mktemp -d)
touch "$work/mark"                  # a log newer than this one is the run's own
sleep 1000000 &                     # the stand-in: its end tells tail to finish
sentinel=$!
watcher=
trap 'kill $sentinel $watcher 2>/dev/null; rm -rf "$work"' EXIT
trap 'exit 130' INT TERM
(
    while :; do
        alive=0
        kill -0 $sentinel 2>/dev/null && alive=1
        log=$(find "$spec" -name command.log -newer "$work/mark" 2>/dev/null | head -n 1)
        [ -n "$log" ] || [ $alive = 0 ] && break
        sleep 1
    done
    [ -n "$log" ] && tail -n +1 -F --pid=$sentinel "$log" 2>/dev/null | grep --line-buffered '^# phase:'
    true
) &
watcher=$!
"$signoff" sim "$config" "$bench" --corner "$corner" >"$work/out" 2>&1
status=$?
kill $sentinel 2>/dev/null
wait $sentinel 2>/dev/null
wait $watcher
watcher=
cat "$work/out"
exit $status
