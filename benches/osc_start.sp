* ----------------------------------------------------------------------------
* osc_start.sp    Start of ring_osc and its reference from zero
* ----------------------------------------------------------------------------

* Every node starts at 0 and the supply ramps up with EN low, so the
* reference leaves its zero-current state only through its own start-up.
* The ring runs at the lowest code, where it has the fewest edges to
* simulate, and only the end of the run is recorded.

.param cload   = 5f
.param ramp    = 10u
.param enable  = 20u
.param run     = 2m
.param window  = 80u
.param largest = 20n
.param tick    = 8n

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vdd VDD 0   PWL(0 0 {ramp} {vdd})
Vss VSS 0   0
Ven EN  VSS PWL(0 0 {enable} 0 {enable + 1n} {vdd})

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

* Code 0, every bit tied to ground
Xdut  EN VSS VSS VSS VSS VSS CLK VDD VSS ring_osc
Cload CLK VSS {cload}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* ngspice keeps one largest step for a whole run, and a crossing is known
* only to within the step that holds it. The corners of Vtick, four to a
* tick from just before the record, are breakpoints that keep the steps of
* the record below a quarter of a tick. ngspice sets no breakpoints for a
* pulse without a flat top.
Vtick TICK 0 PULSE(0 1 {run - window - tick} {tick / 4} {tick / 4} {tick / 4} {tick})
Rtick TICK 0 1meg

.csparam stop_time   = {run}
.csparam record_from = {run - window}
.csparam step_limit  = {largest}

* The analysis runs from the control section alone, since ngspice in batch
* mode would run a .tran card a second time. Fifteen digits keep apart the
* times of steps that follow a breakpoint by a fraction of a picosecond.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save clk
tran $&step_limit $&stop_time $&record_from $&step_limit uic
wrdata osc_start.txt v(clk)
.endc

.end
