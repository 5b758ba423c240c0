#!/usr/bin/env bash
# A stand-in for `signoff sim CONFIG BENCH --corner CORNER`, typed in for tests/test_sim_sh.py:
# it writes a bench log where signoff sim writes its command.log (its own folder emptied
# first), a phase line at a time with pauses, then prints a result line and exits with
# FAKE_STATUS (default 0); with FAKE_NOLOG set it writes no log and exits 1 at once, as
# signoff does on a configuration it can't read. It judges nothing.
set -eu
[ "$1" = sim ] && [ "$4" = --corner ] || { echo "fake_signoff: sim CONFIG BENCH --corner CORNER"; exit 2; }
if [ -n "${FAKE_NOLOG:-}" ]; then echo "Error: fake configuration"; exit 1; fi
top=build/signoff/$(basename "$2" .toml).sim.$3
rm -rf "$top"
mkdir -p "$top/spec/$3/$5"
log=$top/spec/$3/$5/command.log
for k in 1 2 3; do
    echo "# phase: part $k" >>"$log"
    echo "figure_$k = $k" >>"$log"
    sleep "${FAKE_PAUSE:-0.3}"
done
echo "# phase: figures" >>"$log"
echo "$3 $5: figure_1=1 (fake result)"
exit "${FAKE_STATUS:-0}"
