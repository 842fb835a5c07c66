# ------------------------------------------------------------------------------
# crossings.toml  rows and pairs for the crossings record tests
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/limits.toml"

[[corner]]
name    = "ss_rclow"
process = "ss"
vdd     = 1.8
temp    = 27
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_rchigh"
process = "ff"
vdd     = 1.8
temp    = 27
res     = "high"
cap     = "high"
