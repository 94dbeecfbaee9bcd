meas tran vout_end find v(vout) at=$&tread
meas tran first_peak max v(vout) from=$&trelease to=$&tsleep
meas tran again_peak max v(vout) from=$&tagain to=$&tread

* A block that never starts has a low peak, which must not pass, so the peak rests on vout entering the
* window after the first release and fails with that measure.
meas tran t_enter when v(vout)={{ window_low }} rise=1 from=$&trelease to=$&tsleep
let enter_us = (t_enter - $&trelease) * 1e6
let vout_peak = (first_peak + again_peak + abs(first_peak - again_peak)) / 2 + 0 * enter_us + 0 * chain_guard
let vout_end = vout_end + 0 * chain_guard
print vout_end vout_peak enter_us first_peak again_peak
