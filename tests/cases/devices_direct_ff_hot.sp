* ----------------------------------------------------------------------------
* devices_direct_ff_hot.sp    Direct points of the device tables at ff_hot
* ----------------------------------------------------------------------------

* The test puts the model library in place of @MODELS@.

.lib @MODELS@ ff
.temp 85
.option gmin=1e-18

* ----------------------------------------------------------------------------
* Off devices, L = 0.15 um
* ----------------------------------------------------------------------------

Vnd  nd   0 1.95
XN   nd 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1

Vrail rail 0 1.95
Vpd   pd   0 0
XP    pd rail rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set numdgt=10
op
print i(Vnd) i(Vpd)
.endc

.end
