#!/usr/bin/env bash
# Controller flow
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
project_dir=$(dirname "$flow_dir")
work=${1:-${SIGNOFF_DIR:-$project_dir/build/flow}}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Keep TMPDIR short and TERM set, because Yosys's abc hangs otherwise
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# Start from an empty work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

# Copy the DRC deck for one thread
# The platform's deck asks for four threads, more than a shared machine allows.
drc_deck="$work/sky130hd_one_thread.lydrc"
sed 's/^threads([0-9]*)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
grep -q '^threads(1)$' "$drc_deck" || { echo "flow: no thread setting found in the DRC deck" >&2; exit 1; }

# Run the stock flow one stage at a time
for stage in synth floorplan place cts route finish drc; do
  echo "flow: $stage"
  log="$work/make_$stage.log"
  if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
          DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
          KLAYOUT_DRC_FILE="$drc_deck" "$stage") > "$log" 2>&1; then
    tail -n 40 "$log"
    echo "flow: $stage failed, see $log" >&2
    exit 1
  fi
done

# Print the figures
echo "flow: figures, power at the fast corner"
python3 "$flow_dir/report.py" "$work"
