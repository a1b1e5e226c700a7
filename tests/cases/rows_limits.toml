# ==================================================================================================
# rows_limits.toml -- small limits file for the table of rows
# ==================================================================================================
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt_27"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_125"
process = "ss"
vdd     = 1.8
temp    = 125

[[spec]]
name   = "snm"
about  = "Hold SNM, worst corner"
figure = "hold.snm_mv"
min    = 60
unit   = "mV"

[[spec]]
name    = "snm_mc"
about   = "Hold SNM, least of a Monte Carlo"
figure  = "hold.snm_mv"
min     = 60
unit    = "mV"
samples = 2
corners = ["tt_27"]
reason  = "mismatch at the typical corner"

[[spec]]
name    = "delay"
about   = "Search delay"
figure  = "search.delay_ns"
max     = 2
unit    = "ns"
corners = ["tt_27", "ss_125"]
reason  = "the typical and the slow corner"

[[spec]]
name    = "errors"
about   = "Wrong answers of the pattern"
figure  = "pattern.errors"
max     = 0
corners = ["tt_27"]
reason  = "a functional test"

[[spec]]
name    = "area"
about   = "Cell area"
figure  = "cell.area_um2"
unit    = "um2"
stretch = true

[[spec]]
name    = "wake"
about   = "Wake-up time"
figure  = "wakeup.wake_ns"
unit    = "ns"
stretch = true
corners = ["tt_27", "ss_125"]
reason  = "the typical and the slow corner"

[[spec]]
name    = "current"
about   = "Standby current"
figure  = "leakage.standby_na"
unit    = "nA"
stretch = true
