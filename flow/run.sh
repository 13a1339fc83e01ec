#!/bin/sh
# Runs the kit's OpenROAD flow on the shift register into the given folder.
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd) || exit 1

# KLayout and the GUI's image export keep state under HOME and the runtime
# folder, so both stay inside the run.
export HOME="$out/home" XDG_RUNTIME_DIR="$out/runtime"
mkdir -p "$HOME" && mkdir -p -m 700 "$XDG_RUNTIME_DIR" || exit 1

# The flow's own lvs target fails as installed, so it is not run.
if ! make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    CROSSTAP_ROOT="$root" \
    WORK_HOME="$out" \
    finish > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log"
  echo "flow failed; see $out/flow.log" >&2
  exit 1
fi
