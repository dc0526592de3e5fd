# ----------------------------------------------------------------------------
# limits_two_rows.toml : two sndr rows with different minimums
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "sndr"
figure = "sdm_fft.sndr_db"
min    = 70
unit   = "dB"
cell   = "sdm"

[[spec]]
name   = "sndr"
figure = "sdm_fft.sndr_db"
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
