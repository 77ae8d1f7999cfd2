# Parameter file with one PMOS length just under 0.25 um
set phase_gen(n_l)          0.15
set phase_gen(p_l)          0.245
set phase_gen(logic_n_w)    0.42
set phase_gen(logic_p_w)    0.84
set phase_gen(nor_p_w)      0.84
set phase_gen(receiver_w)   0.42
set phase_gen(receiver_l)   1.0
set phase_gen(driver_n_w)   0.42
set phase_gen(driver_p_w)   0.84
set phase_gen(delay_l)      15.0
