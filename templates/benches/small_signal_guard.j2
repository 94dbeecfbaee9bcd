let op_off = 0
{%- for copy in copies %}
let op_off = op_off | (op1.v(vout{{ copy }}) lt {{ op_low }}) | (op1.v(vout{{ copy }}) gt {{ op_high }})
let op_off = op_off | (abs(op1.v(xdut{{ copy }}.vfb) - op1.v(xdut{{ copy }}.vref)) gt {{ balance_v }})
{%- endfor %}
let guard_hz = {{ start_hz }} * (1 - 2 * op_off)
let guard_wave = mag(v(vout))
meas ac op_guard find guard_wave at = $&guard_hz
