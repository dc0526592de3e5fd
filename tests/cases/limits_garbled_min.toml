# ----------------------------------------------------------------------------
# limits_garbled_min.toml : an sndr row whose min carries its unit
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "sndr"
figure = "sdm_fft.sndr_db"
min    = 70dB
unit   = "dB"
cell   = "sdm"
about  = "SNDR in 20 kHz at fs = 5.12 MHz, -6 dBFS tone"

[[spec]]
name    = "sndr_stretch"
figure  = "sdm_fft.sndr_db"
min     = 80
unit    = "dB"
cell    = "sdm"
stretch = true
about   = "SNDR stretch figure"
