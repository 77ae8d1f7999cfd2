# ----------------------------------------------------------------------------
# transient_port_clash.toml    A capacitor terminal named as a port node
# ----------------------------------------------------------------------------

# The capacitor port and the pump plus both make the node port.plus.

kit   = "sky130"
chain = ["plus.integer", "piezo.integer"]

[load]
resistance = 250e3

[[pump]]
name         = "plus"
open_circuit = 0.64
resistance   = 22e3

[[pump.stage]]
name       = "integer"
capacitors = ["port"]

[[pump.stage.setting]]
ratio     = "1"
charge    = [["port"]]
discharge = [["port"]]

[[pump]]
name         = "piezo"
open_circuit = 1.8
resistance   = 96e3

[[pump.stage]]
name       = "integer"
capacitors = ["p1"]

[[pump.stage.setting]]
ratio     = "1"
charge    = [["p1"]]
discharge = [["p1"]]
