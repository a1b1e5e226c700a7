# ==================================================================================================
# rows_config.toml -- small sign-off configuration for the table of rows
# ==================================================================================================
include = "tests/cases/rows_limits.toml"
name    = "case"

# --- cells and benches ----------------------------------------------------------------------------
[[cell]]
name      = "cell"
layout    = "build/gds/cell.gds"
schematic = "build/netlist/cell.spice"
ports     = "a b"

[[bench]]
name = "hold"
deck = "bench/hold.sp"
cell = "cell"

# --- rows of the project's own --------------------------------------------------------------------
[[spec]]
name    = "lost"
about   = "Stored bits lost"
figure  = "cycle.lost_bits"
max     = 0
corners = ["ss_125"]
reason  = "the slow corner"

# --- faults ---------------------------------------------------------------------------------------
[[fault]]
name  = "half"
patch = "tests/faults/half.patch"
build = "make"
fails = "spec:snm"

[[fault]]
name  = "tenth"
patch = "tests/faults/tenth.patch"
build = "make"
fails = "spec:snm"
