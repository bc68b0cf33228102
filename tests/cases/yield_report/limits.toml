# ==============================================================================
# limits.toml : four binding rows of the yield report tests
# ==============================================================================
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 55
unit   = "dB"
cell   = "fdamp"

[[spec]]
name   = "ocm"
figure = "dc.vocm_err_mv"
min    = -15
max    = 15
unit   = "mV"
cell   = "fdamp"

[[spec]]
name   = "offset"
figure = "offset.vos_mv"
min    = -10
max    = 10
unit   = "mV"
cell   = "fdamp"

[[spec]]
name   = "idd"
figure = "dc.idd_ua"
max    = 300
unit   = "uA"
cell   = "fdamp"

# Left out of the report, as yield.tcl leaves it out
[[spec]]
name    = "noise"
figure  = "noise.vn_uvrms"
max     = 100
unit    = "uV"
cell    = "fdamp"
stretch = true
