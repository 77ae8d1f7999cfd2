# ----------------------------------------------------------------------------
# topology_sun_pump.toml    Proof block with its solar pump named sun
# ----------------------------------------------------------------------------

# In the charge phase each stage lies across its pump's port, its groups in
# series and the capacitors of a group in parallel. In the discharge phase
# the stages are stacked in the order of the chain, from ground to the
# output, each stage's branches in parallel and the capacitors of a branch in
# series. A setting with no groups and no branches bypasses its stage.

kit           = "sky130"
chain         = ["sun.integer", "sun.thirds", "piezo.integer", "piezo.thirds"]
specification = "../../signoff/harvester.limits.toml"

[load]
resistance = 250e3

# ----------------------------------------------------------------------------
# Solar pump, ratios 1/3 to 11/3
# ----------------------------------------------------------------------------

[[pump]]
name         = "sun"
open_circuit = 0.64
resistance   = 22e3

[[pump.stage]]
name       = "integer"
capacitors = ["s1", "s2", "s3"]

[[pump.stage.setting]]
ratio     = "0"
charge    = []
discharge = []

[[pump.stage.setting]]
ratio     = "1"
charge    = [["s1"]]
discharge = [["s1"]]

[[pump.stage.setting]]
ratio     = "2"
charge    = [["s1", "s2"]]
discharge = [["s1", "s2"]]

[[pump.stage.setting]]
ratio     = "3"
charge    = [["s1", "s2", "s3"]]
discharge = [["s1", "s2", "s3"]]

[[pump.stage]]
name       = "thirds"
capacitors = ["s4", "s5", "s6"]

[[pump.stage.setting]]
ratio     = "0"
charge    = []
discharge = []

[[pump.stage.setting]]
ratio     = "1/3"
charge    = [["s4"], ["s5"], ["s6"]]
discharge = [["s4"], ["s5"], ["s6"]]

[[pump.stage.setting]]
ratio     = "2/3"
charge    = [["s4", "s5"], ["s6"]]
discharge = [["s4", "s5"], ["s6"]]

# ----------------------------------------------------------------------------
# Piezo pump, ratios 1/3 to 5/3
# ----------------------------------------------------------------------------

[[pump]]
name         = "piezo"
open_circuit = 1.8
resistance   = 96e3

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
