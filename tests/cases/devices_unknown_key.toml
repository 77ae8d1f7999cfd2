# ----------------------------------------------------------------------------
# devices_unknown_key.toml    Corner with a key of no meaning
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
vth     = 0.4
