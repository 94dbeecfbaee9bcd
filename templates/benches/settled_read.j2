* A reading that still moves is pushed past the end of the run, where its measure fails and voids the run.
meas tran vout_swing pp v(vout) from={{ check_us }}u to={{ stop_us }}u
let t_read = ({{ stop_us - 1 }} + {{ stop_us }} * (vout_swing gt {{ settle_mv }}e-3)) * 1e-6
meas tran vout_end find v(vout) at=$&t_read
