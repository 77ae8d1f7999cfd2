# ----------------------------------------------------------------------------
# transient_case_clash.toml    Two capacitors whose names differ only in case
# ----------------------------------------------------------------------------

kit   = "sky130"
chain = ["solar.integer", "piezo.integer"]

[load]
resistance = 250e3

[[pump]]
name         = "solar"
open_circuit = 0.64
resistance   = 22e3

[[pump.stage]]
name       = "integer"
capacitors = ["s1"]

[[pump.stage.setting]]
ratio     = "1"
charge    = [["s1"]]
discharge = [["s1"]]

[[pump]]
name         = "piezo"
open_circuit = 1.8
resistance   = 96e3

[[pump.stage]]
name       = "integer"
capacitors = ["S1"]

[[pump.stage.setting]]
ratio     = "1"
charge    = [["S1"]]
discharge = [["S1"]]
