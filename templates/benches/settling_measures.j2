meas tran vout_end find v(vout) at=$&tread
meas tran vout_last find v(vout) at=$&tlast

* The settling time is the last entry into the window. An output that never enters, or that is outside the
* window at the end of the run, gets a level that no run reaches, and the measure fails.
let outside = (v(vout) lt {{ window_low }}) + (v(vout) gt {{ window_high }})
let left = (vout_last lt {{ window_low }}) + (vout_last gt {{ window_high }})
let level = 0.5 + 2 * left
meas tran t_entry when outside=$&level fall=last
let t_late = t_entry - $&tramp
let t_settle_us = (t_late + abs(t_late)) / 2 * 1e6 + 0 * chain_guard
let vout_end = vout_end + 0 * chain_guard
print vout_end t_settle_us
