# ------------------------------------------------------------------------------
# limits.toml  rows of the benches in the crossings record tests
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[bench]]
name    = "trim"
command = "true"

[[bench]]
name    = "divider"
command = "true"

[[bench]]
name    = "hd3"
command = "true"

[[bench]]
name    = "headroom"
command = "true"

[[bench]]
name = "pd"
deck = "pd_current.sp"

[[bench]]
name = "erramp_cm"
deck = "erramp_cm.sp"

[[spec]]
name    = "cutoff_after_trim"
figure  = "trim.f3db_mhz"
min     = 9.4
max     = 10.6
unit    = "MHz"
corners = ["tt", "ss_cold", "ff_hot"]
at      = {vdd = [1.62, 1.98], temp = [-20, 27, 85]}

[[spec]]
name    = "cutoff_after_trim_stretch"
figure  = "trim.f3db_mhz"
min     = 9.7
max     = 10.3
unit    = "MHz"
stretch = true
corners = ["tt", "ss_cold", "ff_hot"]
at      = {vdd = [1.62, 1.98], temp = [-20, 27, 85]}

[[spec]]
name   = "passband_gain"
figure = "trim.gain_db"
min    = -0.5
max    = 0.5
unit   = "dB"

[[spec]]
name   = "hd3"
figure = "hd3.hd3_dbc"
max    = -36
unit   = "dBc"

[[spec]]
name    = "hd3_stretch"
figure  = "hd3.hd3_dbc"
max     = -42
unit    = "dBc"
stretch = true

[[spec]]
name    = "trim_mismatch_cutoff"
figure  = "trim.f3db_mhz"
min     = 9.4
max     = 10.6
unit    = "MHz"
corners = ["ss_cold", "ff_hot"]
samples = 3
at      = {vdd = [1.62, 1.98], temp = [-20, 27, 85]}

[[spec]]
name    = "trim_mismatch_gain"
figure  = "trim.gain_db"
min     = -0.5
max     = 0.5
unit    = "dB"
corners = ["ss_cold", "ff_hot"]
samples = 3
at      = {vdd = [1.62, 1.98], temp = [-20, 27, 85]}

[[spec]]
name    = "trim_measurements"
figure  = "trim.measurements"
max     = 6
corners = ["ss_cold", "ff_hot"]
samples = 3
at      = {vdd = [1.62, 1.98], temp = [-20, 27, 85]}

[[spec]]
name   = "headroom_margin"
figure = "headroom.margin_mv"
min    = 50
unit   = "mV"

[[spec]]
name    = "pd_current_tt"
figure  = "pd.current_na"
max     = 1000
unit    = "nA"
corners = ["tt"]

[[spec]]
name   = "pd_current"
figure = "pd.current_na"
max    = 10000
unit   = "nA"

[[spec]]
name    = "divider_spread_cutoff"
figure  = "divider.f3db_mhz"
min     = 9.4
max     = 10.6
unit    = "MHz"
corners = ["ss_cold", "ff_hot"]
at      = {pdiff = [0.85, 1.15]}
