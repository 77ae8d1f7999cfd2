# ----------------------------------------------------------------------------
# topology_one_capacitor.toml    One pump of one capacitor
# ----------------------------------------------------------------------------

kit   = "sky130"
chain = ["solar.integer"]

[load]
resistance = 250e3

[[pump]]
name         = "solar"
open_circuit = 0.64
resistance   = 22e3

[[pump.stage]]
name       = "integer"
capacitors = ["c1"]

[[pump.stage.setting]]
ratio     = "1"
charge    = [["c1"]]
discharge = [["c1"]]
