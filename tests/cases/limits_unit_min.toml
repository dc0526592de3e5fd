# ----------------------------------------------------------------------------
# limits_unit_min.toml : an sndr min with its unit after a space
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "sndr"
figure = "sdm_fft.sndr_db"
min    = 70 dB
unit   = "dB"
cell   = "sdm"

[[spec]]
name    = "sndr_stretch"
figure  = "sdm_fft.sndr_db"
min     = 80
unit    = "dB"
cell    = "sdm"
stretch = true
