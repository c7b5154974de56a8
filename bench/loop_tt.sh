#!/usr/bin/env bash
# Closed loop at the typical corner, showing the bench's own lines while it runs
set -u
cd "$(dirname "$0")/.."

log=build/signoff/cupvane.sim.loop/spec/loop/tt_25c/command.log
summary=build/loop_tt.log
mkdir -p build
rm -f "$log"

echo "Running the loop bench at tt_25c through signoff sim (about 15 minutes)."
signoff sim signoff/cupvane.toml loop --corner tt_25c > "$summary" 2>&1 &
sim=$!

# signoff keeps the bench's output in its run folder, so follow that file
until [ -f "$log" ] || ! kill -0 "$sim" 2>/dev/null; do sleep 2; done
if [ -f "$log" ]; then
  tail -n +1 -F --pid="$sim" "$log" 2>/dev/null
fi
wait "$sim"
status=$?

echo
cat "$summary"
echo
if ! grep -q '^start_error_ps = ' "$log" 2>/dev/null || grep -q '^loop bench failed' "$log" 2>/dev/null; then
  echo "The loop bench did not finish; see $log."
  exit 1
fi
if ! grep -q '^lock_pp_ps = ' "$log"; then
  echo "The lock run ended out of lock, so its lock figures were left out; see $log."
fi
echo "The loop bench finished (signoff sim exit status $status). A row that has no figure yet is open,"
echo "and signoff/pending says why:"
grep -E '^cupvane:spec:(step_agreement|lock|power|ref_spur)' signoff/pending || echo "  (no loop row is open)"
