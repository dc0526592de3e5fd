# ----------------------------------------------------------------------------
# limits_commented_array.toml : sndr min commented out, a corner after it
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "sndr"
figure = "sdm_fft.sndr_db"
# min  = 70
unit   = "dB"
cell   = "sdm"

[[corner]]
name    = "tt"
process = "tt"
min     = 30

[[spec]]
name    = "sndr_stretch"
figure  = "sdm_fft.sndr_db"
min     = 80
unit    = "dB"
cell    = "sdm"
stretch = true
