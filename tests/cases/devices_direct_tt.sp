* ----------------------------------------------------------------------------
* devices_direct_tt.sp    Direct points of the device tables at tt
* ----------------------------------------------------------------------------

* The test puts the model library in place of @MODELS@.

.lib @MODELS@ tt
.temp 27
.option gmin=1e-18

* ----------------------------------------------------------------------------
* nfet_01v8 L = 0.15 um, node 0.3 V
* ----------------------------------------------------------------------------

Vns  ns 0 0.3
Vnd  nd 0 0.35
Vng  ng 0 1.8
XN   nd ng ns 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1

* ----------------------------------------------------------------------------
* pfet_01v8 L = 0.15 um, node 1.9 V
* ----------------------------------------------------------------------------

* The source sits at 1.95 V, above the 1.8 V supply, so the well is tied to it.
Vps  ps 0 1.95
Vpd  pd 0 1.9
XP   pd 0 ps ps sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

* ----------------------------------------------------------------------------
* nfet_01v8 L = 0.15 um, gate charge
* ----------------------------------------------------------------------------

* A current-controlled source copies the gate current into 1 fF, so v(q) in
* volts is the gate charge in fC. The 1 TOhm only sets the operating point.
Vstep step 0 PULSE(0 1.8 0.2n 1n 1n 10n 20n)
Vsense step cg 0
XC    0 cg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
Fcopy 0 q Vsense 1
Cq    q 0 1f
Rq    q 0 1T

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set numdgt=10
op
print i(Vnd) i(Vps)
tran 2p 4n 0 2p
meas tran charge_fc find v(q) at=4n
.endc

.end
