* ----------------------------------------------------------------------------
* devices_direct_ss_cold.sp    Direct points of the device tables at ss_cold
* ----------------------------------------------------------------------------

* The test puts the model library in place of @MODELS@.

.lib @MODELS@ ss
.temp -40
.option gmin=1e-18

* ----------------------------------------------------------------------------
* pfet_01v8 L = 0.25 um, node 1.2 V
* ----------------------------------------------------------------------------

* The source sits at 1.25 V, below the 1.6 V supply, so the well is at the supply.
Vps  ps 0 1.25
Vpd  pd 0 1.2
Vpw  pw 0 1.6
XP   pd 0 ps pw sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1

* ----------------------------------------------------------------------------
* nfet_01v8 L = 0.15 um, off, ten times as wide
* ----------------------------------------------------------------------------

Vld  ld 0 1.6
XL   ld 0 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set numdgt=10
op
print i(Vps) i(Vld)
.endc

.end
