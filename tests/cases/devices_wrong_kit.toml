# ----------------------------------------------------------------------------
# devices_wrong_kit.toml    Corners of another kit
# ----------------------------------------------------------------------------

kit = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
