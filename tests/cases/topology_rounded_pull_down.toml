# ----------------------------------------------------------------------------
# topology_rounded_pull_down.toml    Rounded optimum pulling its stack down
# ----------------------------------------------------------------------------

# At 50 pF and 1 MHz the solar optimum of eq. 17 lies near 0.15. It rounds
# up to 1, where the piezo pump drives more current than the solar pump can
# carry.

kit   = "sky130"
chain = ["solar.integer", "piezo.integer", "piezo.thirds"]

[load]
resistance = 50e3

# ----------------------------------------------------------------------------
# Solar pump, ratios 1 and 2
# ----------------------------------------------------------------------------

[[pump]]
name         = "solar"
open_circuit = 0.5
resistance   = 10e3

[[pump.stage]]
name       = "integer"
capacitors = ["s1", "s2"]

[[pump.stage.setting]]
ratio     = "1"
charge    = [["s1"]]
discharge = [["s1"]]

[[pump.stage.setting]]
ratio     = "2"
charge    = [["s1", "s2"]]
discharge = [["s1", "s2"]]

# ----------------------------------------------------------------------------
# Piezo pump, ratios 1/3 to 5/3
# ----------------------------------------------------------------------------

[[pump]]
name         = "piezo"
open_circuit = 1.8
resistance   = 20e3

[[pump.stage]]
name       = "integer"
capacitors = ["p1"]

[[pump.stage.setting]]
ratio     = "0"
charge    = []
discharge = []

[[pump.stage.setting]]
ratio     = "1"
charge    = [["p1"]]
discharge = [["p1"]]

[[pump.stage]]
name       = "thirds"
capacitors = ["p2", "p3", "p4"]

[[pump.stage.setting]]
ratio     = "0"
charge    = []
discharge = []

[[pump.stage.setting]]
ratio     = "1/3"
charge    = [["p2"], ["p3"], ["p4"]]
discharge = [["p2"], ["p3"], ["p4"]]

[[pump.stage.setting]]
ratio     = "2/3"
charge    = [["p2", "p3"], ["p4"]]
discharge = [["p2", "p3"], ["p4"]]
