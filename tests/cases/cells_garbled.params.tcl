# Parameter file with a garbled line
set phase_gen(n_l)          0.15
set phase_gen(p_l)
