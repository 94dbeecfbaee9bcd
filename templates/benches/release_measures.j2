let iref = i(vdiode) + i(vtail)
meas tran first_end find iref at=$&tsleep
meas tran iref_end find iref at=$&tread
let iref_na = iref_end * 1e9

* A release that leaves the cell without current has no final current to halve, so it gets a level that no run
* reaches and the measure fails.
let first_half = first_end / 2 + (first_end * 1e9 lt {{ dead_na }})
let again_half = iref_end / 2 + (iref_na lt {{ dead_na }})
meas tran t_first when iref=$&first_half rise=last from=$&trelease to=$&tsleep
meas tran t_again when iref=$&again_half rise=last from=$&tagain to=$&tread
let first_on_us = (t_first - $&trelease) * 1e6
let again_on_us = (t_again - $&tagain) * 1e6
let t_on_us = (first_on_us + again_on_us + abs(first_on_us - again_on_us)) / 2
print iref_na t_on_us first_on_us again_on_us
