* ----------------------------------------------------------------------------
* phases_pwl.sp    Four PWL sources standing in for phase_gen
* ----------------------------------------------------------------------------
* A 1 MHz two-phase clock at 1.8 V with 0.2 ns edges, PH1B and PH2B the exact
* complements of PH1 and PH2.  Crossings at VDD/2 lie mid-edge:
*   PH1 rises 0.1 ns, falls 497.6 ns; PH2 rises 498.8 ns, falls 997.6 ns
*   PH1 -> PH2 gap 1.2 ns, PH2 -> PH1 gap 2.5 ns (to the next PH1 rise)
* The window after two start-up periods, 2 us to 7 us, is written to
* phases.txt as the phase_gen bench writes it.
* ----------------------------------------------------------------------------

VPH1  ph1  0 PWL(0 0    0.2n 1.8  497.5n 1.8  497.7n 0    1000n 0)   r=0
VPH1B ph1b 0 PWL(0 1.8  0.2n 0    497.5n 0    497.7n 1.8  1000n 1.8) r=0
VPH2  ph2  0 PWL(0 0    498.7n 0    498.9n 1.8  997.5n 1.8  997.7n 0    1000n 0)   r=0
VPH2B ph2b 0 PWL(0 1.8  498.7n 1.8  498.9n 0    997.5n 0    997.7n 1.8  1000n 1.8) r=0

.tran 10n 7u 2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata phases.txt v(ph1) v(ph1b) v(ph2) v(ph2b)
.endc

.end
