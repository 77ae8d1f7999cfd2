# ----------------------------------------------------------------------------
# devices_garbled.toml    Corners file that is not TOML
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = tt
vdd     = 1.80
