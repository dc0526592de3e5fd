# ----------------------------------------------------------------------------
# limits_two_mins.toml : an sndr row with two min keys
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "sndr"
figure = "sdm_fft.sndr_db"
min    = 70
min    = 30
unit   = "dB"
cell   = "sdm"

[[spec]]
name    = "sndr_stretch"
figure  = "sdm_fft.sndr_db"
min     = 80
unit    = "dB"
cell    = "sdm"
stretch = true
