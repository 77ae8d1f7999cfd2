# Parameter file with a value that is not a number
set phase_gen(p_l)          quarter
