# ----------------------------------------------------------------------------
# devices_missing_vdd.toml    Corner without its supply
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
temp    = -40
