let iref = i(vdiode) + i(vtail)
let iptat = -i(vptat)
meas tran idiode_end find i(vdiode) at=$&tstop
meas tran itail_end find i(vtail) at=$&tstop
meas tran iptat_end find iptat at=$&tstop
meas tran idiode_peak max i(vdiode) from=$&tfrom to=$&tstop
meas tran itail_peak max i(vtail) from=$&tfrom to=$&tstop
meas tran iptat_peak max iptat from=$&tfrom to=$&tstop
let iref_na = (idiode_end + itail_end) * 1e9

* greatest peak over final value of the three outputs
let diode_ratio = idiode_peak / idiode_end
let tail_ratio = itail_peak / itail_end
let ptat_ratio = iptat_peak / iptat_end
let pair_ratio = (diode_ratio + tail_ratio + abs(diode_ratio - tail_ratio)) / 2
let peak_ratio = (pair_ratio + ptat_ratio + abs(pair_ratio - ptat_ratio)) / 2

* A cell that never wakes has no final current to halve, so it gets a level that no run reaches and the measure fails.
let half = (idiode_end + itail_end) / 2 + (iref_na lt {{ dead_na }})
meas tran t_half when iref=$&half rise=last
let t_late = t_half - $&tramp
let t_on_us = (t_late + abs(t_late)) / 2 * 1e6
print iref_na peak_ratio t_on_us diode_ratio tail_ratio ptat_ratio

* iptat's peak, and ready's last rise against the last time a copy stood outside its band
let iptat_peak_ratio = ptat_ratio
meas tran vdd_end find v(vdd) at=$&tstop
let ready_level = vdd_end / 2
let outside = (i(vdiode) gt idiode_end * {{ band }}) or (i(vdiode) lt idiode_end / {{ band }})
let outside = outside or (i(vtail) gt itail_end * {{ band }}) or (i(vtail) lt itail_end / {{ band }})
let outside = outside or (iptat gt iptat_end * {{ band }}) or (iptat lt iptat_end / {{ band }})
meas tran t_outside when outside=0.5 fall=last
meas tran t_ready when v(ready)=$&ready_level rise=last
let ready_margin_us = (t_ready - t_outside) * 1e6
print iptat_peak_ratio ready_margin_us
