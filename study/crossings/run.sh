#!/usr/bin/env bash
# ==================================================================================================
# run.sh -- bcam_cell's benches once at the corner crossings
# ==================================================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

# --- build ----------------------------------------------------------------------------------------
# The layout is built too: signoff sim runs the benches on the cell extracted from it.
make netlists layout > /dev/null

# --- runs -----------------------------------------------------------------------------------------
# Slow and cold, fast and hot, and the two skewed corners that set the cell's rows, each at vdd
# 1.62 V (10 % low) and 1.8 V.
for corner in ss_m40 ff_125 sf_125 fs_m40; do
  for bench in read_snm write_margin; do
    signoff sim signoff/bcam16.toml "$bench" --corner "$corner" --at vdd=1.62,1.8 --samples 0 \
      | grep '^row '
  done
done
