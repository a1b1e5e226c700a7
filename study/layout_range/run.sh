#!/bin/bash
# ==================================================================================================
# run.sh -- bcam_cell drawn over the cell stage's search range
# ==================================================================================================

set -eu
cd "$(dirname "$0")/../.."
ROOT=$(pwd)
OUT=$ROOT/build/study/layout_range
REPORT=$ROOT/study/layout_range/report.md
SIGNOFF_CMD="signoff run signoff/bcam16.toml --only drc,lvs"

rm -rf "$OUT"
mkdir -p "$OUT"

# --- points and sizing files ----------------------------------------------------------------------
# "points" prints S_inv S_acc pull-up of every point of the dict's ranges, then "extreme" with the
# least and greatest S of each range. "sizing SI SA PU" prints the sizing file of one point, its
# footer as in the project's design/sizing.tcl.
cat > "$OUT/point.tcl" <<'TCL'
foreach n {spec record} { source [file join drovel lib $n.tcl] }
set spec [spec::read [file join spec bcam16.dict]]
switch -- [lindex $argv 0] {
    points {
        set s_inv [spec::scales $spec pull_up]
        set s_acc [spec::scales $spec access]
        foreach si $s_inv {
            foreach sa $s_acc {
                foreach pu [dict get $spec flavours pull_up] { puts "$si $sa $pu" }
            }
        }
        puts "extreme [lindex $s_inv 0] [lindex $s_acc 0] [lindex $s_inv end] [lindex $s_acc end]"
    }
    sizing {
        lassign [lrange $argv 1 end] si sa pu
        source [file join design sizing.tcl]
        set footer [lmap k {flavour w l nf} { set ::sizing::footer_$k }]
        set point [dict create S_inv $si S_acc $sa pull_up $pu]
        puts -nonewline [record::sizing_text $spec $point [record::sizes $spec $point] $footer \
            [list "one point of the layout range, written by study/layout_range/run.sh"]]
    }
}
TCL

# --- bounding boxes -------------------------------------------------------------------------------
# Every layer of the GDS, as signoff measures bcam_cell.area_um2; the implants that Magic writes
# reach past the cell's boundary.
cat > "$OUT/bbox.py" <<'PY'
import pya
for path in files.split():
    layout = pya.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    print("%s %.3f %.3f %.3f" % (path, box.width(), box.height(), box.width() * box.height()))
PY

tclsh "$OUT/point.tcl" points > "$OUT/points.txt"
read -r _ si_lo sa_lo si_hi sa_hi < <(grep '^extreme' "$OUT/points.txt")
grep -v '^extreme' "$OUT/points.txt" > "$OUT/list.txt"

# --- one scratch copy and one Magic run a point ---------------------------------------------------
: > "$OUT/drawn.txt"
while read -r si sa pu; do
  name=${si}_${sa}_$pu
  dir=$OUT/$name
  mkdir -p "$dir"
  tar -C "$ROOT" --exclude=./build --exclude=./.git -cf - . | tar -C "$dir" -xf -
  (cd "$dir" && tclsh "$OUT/point.tcl" sizing "$si" "$sa" "$pu" > design/sizing.tcl.new)
  mv "$dir/design/sizing.tcl.new" "$dir/design/sizing.tcl"
  t0=$(date +%s.%N)
  if make -s -C "$dir" layout > "$dir/make.log" 2>&1; then drawn=yes; else drawn=no; fi
  t1=$(date +%s.%N)
  boundary=$(sed -n 's/^bcam_cell: \([0-9.]*\) um x \([0-9.]*\) um$/\1 \2/p' \
    "$dir/build/log/bcam_cell.magic.log" 2>/dev/null)
  seconds=$(awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%.3f", b - a }')
  echo "$si $sa $pu $drawn $seconds ${boundary:-- -}" >> "$OUT/drawn.txt"
  echo "$name: drawn $drawn"
done < "$OUT/list.txt"

gds=$(awk -v out="$OUT" \
  '$4 == "yes" { printf "%s/%s_%s_%s/build/gds/bcam_cell.gds ", out, $1, $2, $3 }' "$OUT/drawn.txt")
if [ -n "$gds" ]; then
  klayout -b -rd files="$gds" -r "$OUT/bbox.py" > "$OUT/bbox.txt"
else
  : > "$OUT/bbox.txt"
fi

# --- DRC and LVS of the four extreme points -------------------------------------------------------
: > "$OUT/signoff.txt"
for p in "$si_lo $sa_lo" "$si_hi $sa_hi"; do
  for pu in $(awk '{ print $3 }' "$OUT/list.txt" | sort -u); do
    set -- $p
    name=${1}_${2}_$pu
    dir=$OUT/$name
    status=0
    make -s -C "$dir" netlists > "$dir/netlists.log" 2>&1 || status=$?
    if [ $status -eq 0 ]; then
      (cd "$dir" && $SIGNOFF_CMD > signoff.log 2>&1) || status=$?
    else
      echo "make netlists failed" > "$dir/signoff.log"
    fi
    echo "$1 $2 $pu $status" >> "$OUT/signoff.txt"
    echo "$name: signoff exit $status"
  done
done

# --- report ---------------------------------------------------------------------------------------
count=$(wc -l < "$OUT/list.txt")
ndrawn=$(awk '$4 == "yes"' "$OUT/drawn.txt" | wc -l)
commit="commit $(git rev-parse --short HEAD 2>/dev/null || echo unknown)"
if [ -n "$(git status --porcelain 2>/dev/null)" ]; then
  commit="$commit with changes not yet committed"
fi
{
cat <<EOF
# bcam_cell over the cell stage's search range

## 1. Points

The cell stage of Drovel chooses S_inv, S_acc and the pull-up flavour of \`bcam_cell\`. Each of
the $count points of the ranges in \`spec/bcam16.dict\` was drawn by \`layout/bcam_cell.tcl\` in its
own scratch copy of the project, from a sizing file written by Drovel's sizing record
(\`record::sizes\`, \`record::sizing_text\`). The search stack and the footer are those of
\`design/sizing.tcl\`. The copies are \`build/study/layout_range/<S_inv>_<S_acc>_<pull-up>\`.
The runs were made by \`study/layout_range/run.sh\` at $commit.

## 2. Drawn size

The table gives, for every point, whether Magic drew the cell (\`make layout\` passed its checks of
the Magic log), the cell's boundary, which sets the array pitch, and the bounding box of every layer
of its GDS, from which signoff takes \`bcam_cell.area_um2\`.

| S_inv | S_acc | Pull-up | Drawn | Boundary (um) | Boundary area (um2) | Box W (um) | Box H (um) \
| Box area (um2) |
|---|---|---|---|---|---|---|---|---|
EOF
while read -r si sa pu drawn seconds bw bh; do
  box=$(awk -v f="$OUT/${si}_${sa}_$pu/build/gds/bcam_cell.gds" '$1 == f { print $2, $3, $4 }' \
    "$OUT/bbox.txt")
  read -r xw xh xa <<< "${box:-- - -}"
  boundary=$(awk -v w="$bw" -v h="$bh" \
    'BEGIN { if (w == "-") print "- | -"; else printf "%.3f x %.3f | %.3f", w, h, w * h }')
  echo "| $si | $sa | $pu | $drawn | $boundary | $xw | $xh | $xa |"
done < "$OUT/drawn.txt"
cat <<EOF

Magic drew $ndrawn of the $count points.

## 3. DRC and LVS of the extreme points

The least point (S_inv $si_lo, S_acc $sa_lo) and the greatest (S_inv $si_hi, S_acc $sa_hi) were
checked with both pull-up flavours by signoff's DRC and LVS, run in the point's folder after
\`make netlists\` as

    $SIGNOFF_CMD

The table gives the exit status and the verdict lines of each run.

| S_inv | S_acc | Pull-up | Exit | DRC | LVS | Verdict |
|---|---|---|---|---|---|---|
EOF
while read -r si sa pu status; do
  log=$OUT/${si}_${sa}_$pu/signoff.log
  drc=$(grep -E '^[A-Z]+ +drc ' "$log" | sed 's/  */ /g' || true)
  lvs=$(grep -E '^[A-Z]+ +lvs ' "$log" | sed 's/  */ /g' || true)
  verdict=$(grep -E '^SIGNOFF ' "$log" || true)
  echo "| $si | $sa | $pu | $status | \`${drc:--}\` | \`${lvs:--}\` | \`${verdict:--}\` |"
done < "$OUT/signoff.txt"
if grep -q '^ *fail ' "$OUT"/*/signoff.log 2>/dev/null; then
  echo
  echo "The items that failed are listed below."
  echo
  for f in "$OUT"/*/signoff.log; do
    grep '^ *fail ' "$f" | sed "s|^ *|    $(basename "$(dirname "$f")"): |"
  done
fi
cat <<EOF

## 4. Run time

One Magic run (\`make layout\` of one point, wall clock on this machine) took the times below.

EOF
awk '{ s += $5; if (NR == 1 || $5 < lo) lo = $5; if ($5 > hi) hi = $5 }
     END { printf "| Runs | Least (s) | Mean (s) | Greatest (s) | Total (s) |\n"
           printf "|---|---|---|---|---|\n"
           printf "| %d | %.2f | %.2f | %.2f | %.1f |\n", NR, lo, s / NR, hi, s }' "$OUT/drawn.txt"
} > "$REPORT"

echo "report: $REPORT"
failed=$(awk '$4 != 0' "$OUT/signoff.txt" | wc -l)
if [ "$ndrawn" -ne "$count" ] || [ "$failed" -gt 0 ]; then
  echo "$((count - ndrawn)) point(s) not drawn, $failed signoff run(s) failed" >&2
  exit 1
fi
