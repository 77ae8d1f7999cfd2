* ----------------------------------------------------------------------------
* phases_start_pwl.sp    PWL stand-in for phase_gen as the clock starts
* ----------------------------------------------------------------------------
* Five PWL sources at 1.8 V write phases_start.txt from 0 to 210 ns, as the
* phases_start bench writes it from EN rising. Edges take 0.2 ns from rail to
* rail, so each crossing of VDD/2 = 0.9 V lies mid-edge. PH1B and PH2B are
* the exact complements of PH1 and PH2 except where noted. Times are in ns.
*
* CLK crossings
*   rises    10    30    60    100    150    205
*   falls    20    56.5  80    125    177.5
*   periods  20, 30, 40, 50, 55, so the last period is 55 ns (limit 50 ns)
*   halves   10, 10, 26.5, 3.5, 20, 20, 25, 25, 27.5, 27.5, least 3.5 ns
*            (fall at 56.5 to rise at 60)
*
* Phase pulses, on to off
*   PH1  11.0-20.5   32.3-57.0   62.0-80.5   102.2-125.5   152.3-178.0
*        207.0 to the end of the record
*   PH2  22.0-30.5   59.0-60.4 short   80.2-100.9   127.0-150.5   179.5-205.5
* The short PH2 pulse is PH2B alone dipping at 1 V/ns from 1.8 V at 58.1 to
* 0.5 V at 59.4, held to 60.0 and back to 1.8 V at 61.3. It crosses 0.9 V at
* 58.1 + 0.9 = 59.0 and at 60.0 + 0.4 = 60.4, and PH2 stays at 0 V. In the
* overlap pulse PH2B falls at 80.2, before PH2 rises at 80.8, and rises at
* 100.9, after PH2 falls at 100.5, so PH2 is on from 80.2 to 100.9.
*
* PH1 -> PH2 gaps, at each PH2 turn-on back to the latest PH1 pulse
*   22.0 - 20.5 = 1.5     59.0 - 57.0 = 2.0     80.2 - 80.5 = -0.3
*   127.0 - 125.5 = 1.5   179.5 - 178.0 = 1.5
* PH2 -> PH1 gaps, at each PH1 turn-on back to the latest PH2 pulse
*   32.3 - 30.5 = 1.8     62.0 - 60.4 = 1.6     102.2 - 100.9 = 1.3
*   152.3 - 150.5 = 1.8   207.0 - 205.5 = 1.5
* The PH1 turn-on at 11.0 has no PH2 pulse before it and gives no gap.
*
* Expected figures
*   t_nov_12_ns  -0.3      t_nov_21_ns         1.3     t_nov_ns  -0.3
*   gaps         10        short_pulses        1
*   clk_half_min_ns  3.5   clk_last_period_ns  55
* Taken from the true nets alone, the overlap would read +0.2 ns and the
* least PH2 -> PH1 gap 1.7 ns.
* ----------------------------------------------------------------------------

VCLK  clk  0 PWL(0 0  9.9n 0  10.1n 1.8  19.9n 1.8  20.1n 0  29.9n 0  30.1n 1.8
+                56.4n 1.8  56.6n 0  59.9n 0  60.1n 1.8  79.9n 1.8  80.1n 0
+                99.9n 0  100.1n 1.8  124.9n 1.8  125.1n 0  149.9n 0  150.1n 1.8
+                177.4n 1.8  177.6n 0  204.9n 0  205.1n 1.8)

VPH1  ph1  0 PWL(0 0  10.9n 0  11.1n 1.8  20.4n 1.8  20.6n 0  32.2n 0  32.4n 1.8
+                56.9n 1.8  57.1n 0  61.9n 0  62.1n 1.8  80.4n 1.8  80.6n 0
+                102.1n 0  102.3n 1.8  125.4n 1.8  125.6n 0  152.2n 0  152.4n 1.8
+                177.9n 1.8  178.1n 0  206.9n 0  207.1n 1.8)
VPH1B ph1b 0 PWL(0 1.8  10.9n 1.8  11.1n 0  20.4n 0  20.6n 1.8  32.2n 1.8  32.4n 0
+                56.9n 0  57.1n 1.8  61.9n 1.8  62.1n 0  80.4n 0  80.6n 1.8
+                102.1n 1.8  102.3n 0  125.4n 0  125.6n 1.8  152.2n 1.8  152.4n 0
+                177.9n 0  178.1n 1.8  206.9n 1.8  207.1n 0)

VPH2  ph2  0 PWL(0 0  21.9n 0  22.1n 1.8  30.4n 1.8  30.6n 0  80.7n 0  80.9n 1.8
+                100.4n 1.8  100.6n 0  126.9n 0  127.1n 1.8  150.4n 1.8  150.6n 0
+                179.4n 0  179.6n 1.8  205.4n 1.8  205.6n 0)
VPH2B ph2b 0 PWL(0 1.8  21.9n 1.8  22.1n 0  30.4n 0  30.6n 1.8  58.1n 1.8  59.4n 0.5
+                60.0n 0.5  61.3n 1.8  80.1n 1.8  80.3n 0  100.8n 0  101.0n 1.8
+                126.9n 1.8  127.1n 0  150.4n 0  150.6n 1.8  179.4n 1.8  179.6n 0
+                205.4n 0  205.6n 1.8)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
tran 10p 210n 0 50p
wrdata phases_start.txt v(ph1) v(ph1b) v(ph2) v(ph2b) v(clk)
.endc

.end
