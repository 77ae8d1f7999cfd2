# ----------------------------------------------------------------------------
# devices_no_corner.toml    File without corners
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"
