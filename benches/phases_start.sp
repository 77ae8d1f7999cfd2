* ----------------------------------------------------------------------------
* phases_start.sp    Non-overlap of ring_osc into phase_gen from EN
* ----------------------------------------------------------------------------

* The two cells are joined as the block joins them, so phase_gen sees the
* clock that the ring makes while its reference settles after EN rises.
* VDD is present from the start and EN is low at the operating point, so
* the run begins from the parked state that a long EN low leaves. A short
* EN low pulse leaves the bias lines partly charged, which is not run here.

.param cload   = 20f
.param enable  = 100n
.param edge    = 2n
.param window  = 2u
.param largest = 0.1n

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vdd    VDD   0   {vdd}
Vss    VSS   0   0
Vdrive ENIN  VSS PULSE({vdd} 0 {enable} {edge} {edge} 1 2)

* EN from a minimum inverter, as logic would drive it
XMenn  EN ENIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMenp  EN ENIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25

* Code 29, the code nearest 1 MHz at ff_hot, each bit behind 1 kOhm
Rosc4  OSC4  VDD 1k
Rosc3  OSC3  VDD 1k
Rosc2  OSC2  VDD 1k
Rosc1  OSC1  VSS 1k
Rosc0  OSC0  VDD 1k

* ----------------------------------------------------------------------------
* Devices under test and load
* ----------------------------------------------------------------------------

Xosc   EN OSC4 OSC3 OSC2 OSC1 OSC0 CLK VDD VSS ring_osc
Xdut   CLK EN PH1 PH1B PH2 PH2B VDD VSS phase_gen
Cph1   PH1  VSS {cload}
Cph1b  PH1B VSS {cload}
Cph2   PH2  VSS {cload}
Cph2b  PH2B VSS {cload}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam record_from = {enable}
.csparam stop_time   = {enable + window}
.csparam step_limit  = {largest}

* The analysis runs from the control section alone, since ngspice in batch
* mode would run a .tran card a second time. Fifteen digits keep apart the
* times of steps a fraction of a picosecond apart.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save ph1 ph1b ph2 ph2b clk
tran 10p $&stop_time $&record_from $&step_limit
wrdata phases_start.txt v(ph1) v(ph1b) v(ph2) v(ph2b) v(clk)
.endc

.end
