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

* iptat's peak from just after each release's own edge, and ready's last rise against the last time a copy stood
* outside its band
let iptat = -i(vptat)
let first_from = trelease + {{ edge_ns }}e-9
let again_from = tagain + {{ edge_ns }}e-9
meas tran vdd_end find v(vdd) at=$&tread
let ready_level = vdd_end / 2
{%- for release, start, end in (("first", "trelease", "tsleep"), ("again", "tagain", "tread")) %}
meas tran diode_{{ release }} find i(vdiode) at=$&{{ end }}
meas tran tail_{{ release }} find i(vtail) at=$&{{ end }}
meas tran ptat_{{ release }} find iptat at=$&{{ end }}
meas tran ptat_{{ release }}_peak max iptat from=$&{{ release }}_from to=$&{{ end }}
let ptat_{{ release }}_ratio = ptat_{{ release }}_peak / ptat_{{ release }}
let outside = (i(vdiode) gt diode_{{ release }} * {{ band }}) or (i(vdiode) lt diode_{{ release }} / {{ band }})
let outside = outside or (i(vtail) gt tail_{{ release }} * {{ band }}) or (i(vtail) lt tail_{{ release }} / {{ band }})
let outside = outside or (iptat gt ptat_{{ release }} * {{ band }}) or (iptat lt ptat_{{ release }} / {{ band }})
meas tran outside_{{ release }} when outside=0.5 fall=last from=$&{{ start }} to=$&{{ end }}
meas tran ready_{{ release }} when v(ready)=$&ready_level rise=last from=$&{{ start }} to=$&{{ end }}
let margin_{{ release }}_us = (ready_{{ release }} - outside_{{ release }}) * 1e6
{%- endfor %}
let iptat_peak_ratio = (ptat_first_ratio + ptat_again_ratio + abs(ptat_first_ratio - ptat_again_ratio)) / 2
let ready_margin_us = (margin_first_us + margin_again_us - abs(margin_first_us - margin_again_us)) / 2
print iptat_peak_ratio ready_margin_us ptat_first_ratio ptat_again_ratio margin_first_us margin_again_us
