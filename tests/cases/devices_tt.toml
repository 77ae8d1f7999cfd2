# ----------------------------------------------------------------------------
# devices_tt.toml    One corner for a short calibration
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
