* ----------------------------------------------------------------------------
* phases.sp    Non-overlap and energy of phase_gen at 1 MHz
* ----------------------------------------------------------------------------

* Each phase net carries its share of the phase spine, the decoder
* multiplexers and the switch-driver inputs that it feeds in the block.

.param period = 1u
.param cload  = 20f
.param skip   = 3u
.param cycles = 6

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

.csparam load_each  = {cload}
.csparam skip_time  = {skip}
.csparam end_time   = {skip + cycles * period}
.csparam cycles_run = {cycles}

* The analysis runs from the control section alone, since ngspice in batch
* mode would run a .tran card a second time.
.control
tran 10p $&end_time $&skip_time 0.5n
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ph1) v(ph1b) v(ph2) v(ph2b)

* Energy over whole cycles, and the part beyond charging the four loads
meas tran charge_vdd integ i(Vdd) from=$&skip_time to=$&end_time
meas tran supply avg v(VDD) from=$&skip_time to=$&end_time
let e_cycle_fj    = -charge_vdd * supply / cycles_run * 1e15
let c_switched_ff = -charge_vdd / supply / cycles_run * 1e15 - 4 * load_each * 1e15
print e_cycle_fj c_switched_ff
.endc

.end
