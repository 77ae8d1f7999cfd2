# ----------------------------------------------------------------------------
# devices_unknown_process.toml    Corner of a process the kit lacks
# ----------------------------------------------------------------------------

[[corner]]
name    = "zz_typical"
process = "zz"
vdd     = 1.80
temp    = 27
