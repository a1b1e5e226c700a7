# ==================================================================================================
# rows_sizing.tcl -- header of a sizing for the table of rows
# ==================================================================================================
# sizing 0123456789ab, the sha256 of the lines below that are not comments, as documents cite it
# figure  ROW      CORNER  VALUE   UNIT SEED BENCH
# figure  snm      ss_125  70.5    mV   1    bench/hold.sp
# figure  snm_mc   tt_27   64.25   mV   2    bench/hold.sp, least of the Monte Carlo
# figure  leak     tt_27   0.02    pA   1    leak deck

namespace eval sizing {}
