* ----------------------------------------------------------------------------
* phases.sp    Non-overlap and energy of phase_gen at 1 MHz
* ----------------------------------------------------------------------------

* Each phase net carries its share of the phase spine, the decoder
* multiplexers and the switch-driver inputs that it feeds in the block.

.param period = 1u
.param cload  = 20f

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vdd   VDD 0   {vdd}
Vss   VSS 0   0
Vclk  CLK VSS PULSE(0 {vdd} {period / 4} 1n 1n {period / 2 - 1n} {period})
Ven   EN  VSS PULSE(0 {vdd} 100n 1n 1n 1 2)

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

Xdut  CLK EN PH1 PH1B PH2 PH2B VDD VSS phase_gen
Cph1  PH1  VSS {cload}
Cph1b PH1B VSS {cload}
Cph2  PH2  VSS {cload}
Cph2b PH2B VSS {cload}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The analysis runs from the control section alone, since ngspice in batch
* mode would run a .tran card a second time. Its times repeat the parameters
* above: 3 us skipped, then 6 whole periods.
.control
tran 10p 9u 3u 0.5n
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ph1) v(ph1b) v(ph2) v(ph2b)

* Energy over whole cycles, and the part beyond charging the four 20 fF loads
meas tran charge_vdd integ i(Vdd) from=3u to=9u
meas tran supply avg v(VDD) from=3u to=9u
let e_cycle_fj    = -charge_vdd * supply / 6 * 1e15
let c_switched_ff = -charge_vdd / supply / 6 * 1e15 - 4 * 20
print e_cycle_fj c_switched_ff
.endc

.end
