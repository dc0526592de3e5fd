# ----------------------------------------------------------------------------
# limits_no_sndr.toml : limits with the stretch row but no sndr row
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[spec]]
name    = "sndr_stretch"
figure  = "sdm_fft.sndr_db"
min     = 80
unit    = "dB"
cell    = "sdm"
stretch = true
about   = "SNDR stretch figure"
