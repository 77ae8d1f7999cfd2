# ----------------------------------------------------------------------------
# phase_gen.params.tcl    Device sizes of the two-phase generator
# ----------------------------------------------------------------------------

# Lengths and widths in um. Every PMOS has VDD across it when off, so its
# length stays at 0.25 um or more to hold leakage at 85 C.

# Channel lengths
set phase_gen(n_l)          0.15
set phase_gen(p_l)          0.25

# Input inverters, NOR pull-downs, first delay inverter
set phase_gen(logic_n_w)    0.42
set phase_gen(logic_p_w)    0.84

# NOR pull-up stack, three in series
set phase_gen(nor_p_w)      0.84

# Receiver after the resistor, long to limit crowbar current on the slow ramp
set phase_gen(receiver_w)   0.42
set phase_gen(receiver_l)   1.0

# Phase drivers
set phase_gen(driver_n_w)   0.42
set phase_gen(driver_p_w)   0.84

# Delay resistor, two res_xhigh_po_0p35 segments in series on each path
set phase_gen(delay_l)      15.0
