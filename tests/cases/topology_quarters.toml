# ----------------------------------------------------------------------------
# topology_quarters.toml    A pump of quarters and halves, and a plain doubler
# ----------------------------------------------------------------------------

kit   = "sky130"
chain = ["fine.quarters", "coarse.integer"]

[load]
resistance = 100e3

[[pump]]
name         = "fine"
open_circuit = 1.0
resistance   = 10e3

[[pump.stage]]
name       = "quarters"
capacitors = ["q1", "q2", "q3", "q4"]

[[pump.stage.setting]]
ratio     = "1/4"
charge    = [["q1"], ["q2"], ["q3"], ["q4"]]
discharge = [["q1"], ["q2"], ["q3"], ["q4"]]

[[pump.stage.setting]]
ratio     = "1/2"
charge    = [["q1"], ["q2"]]
discharge = [["q1"], ["q2"]]

[[pump.stage.setting]]
ratio     = "3/4"
charge    = [["q1", "q2", "q3"], ["q4"]]
discharge = [["q1", "q2", "q3"], ["q4"]]

[[pump.stage.setting]]
ratio     = "2/5"
charge    = [["q1"], ["q2", "q3"], ["q4"]]
discharge = [["q1"], ["q2", "q3"], ["q4"]]

[[pump]]
name         = "coarse"
open_circuit = 0.5
resistance   = 5e3

[[pump.stage]]
name       = "integer"
capacitors = ["d1", "d2"]

[[pump.stage.setting]]
ratio     = "2"
charge    = [["d1", "d2"]]
discharge = [["d1", "d2"]]
