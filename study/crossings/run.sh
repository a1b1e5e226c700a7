#!/usr/bin/env bash
# ==================================================================================================
# run.sh -- bcam_cell's benches once at the corner crossings
# ==================================================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

# --- build ----------------------------------------------------------------------------------------
# The layout is built too: signoff sim runs the benches on the cell extracted from it.
make netlists layout > /dev/null

# --- runs ---------------------------------------------------------------------------------------
what=${1:-all}
case $what in
  cell|column|array|all) ;;
  *) echo "usage: study/crossings/run.sh cell|column|array|all" >&2; exit 2;;
esac

# Slow and cold, fast and hot, and the two skewed corners that set the cell's rows, each at vdd
# 1.62 V (10 % low) and 1.8 V.
case $what in cell|all)
  for corner in ss_m40 ff_125 sf_125 fs_m40; do
    for bench in read_snm write_margin; do
      signoff sim signoff/bcam16.toml "$bench" --corner "$corner" --at vdd=1.62,1.8 --samples 0 \
        | grep '^row '
    done
  done;;
esac

# The column's shortest benches: hold SNM at vret 0.81 V (10 % low) and 0.9 V, and the standby
# cycle at vdd 1.62 and 1.8 V, at slow and cold and at the two hot corners where the footer acts.
case $what in column|all)
  for corner in ss_m40 ff_125 fs_125; do
    signoff sim signoff/bcam16.toml hold_snm --corner "$corner" --at vret=0.81,0.9 --samples 0 \
      | grep '^row '
    signoff sim signoff/bcam16.toml standby_cycle --corner "$corner" --at vdd=1.62,1.8 \
      --samples 0 | grep '^row '
  done;;
esac

# The array's shortest bench, the search, at vdd 1.62 V at slow and cold, fast and hot and the
# skewed corners, with ss_125 (its row's corner) and the cold corners at 1.8 V too; the droop at
# 1.62 V where the full-match margin is least (fs_125), fast and hot, and slow and cold.
case $what in array|all)
  for corner in ss_125 ss_m40 ff_125 sf_125 fs_m40 sf_m40 fs_125; do
    signoff sim signoff/bcam16.toml search --corner "$corner" --at vdd=1.62 --samples 0 \
      | grep '^row ' || true
  done
  for corner in ss_m40 fs_m40; do
    signoff sim signoff/bcam16.toml search --corner "$corner" --samples 0 | grep '^row '
  done
  for corner in fs_125 ff_125 ss_m40; do
    signoff sim signoff/bcam16.toml droop --corner "$corner" --at vdd=1.62 --samples 0 \
      | grep '^row '
  done;;
esac
