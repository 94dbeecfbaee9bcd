
* resistor chain guard
* A chain node beyond vss or the run's highest supply, or a piece whose voltage and current have opposite signs,
* is a wrong root of the kit's res_xhigh_po and not the circuit's. The guard then reads past the end of the run,
* so that its measure fails and every figure that adds it voids the run.
let chain_top = vecmax(v({{ guard_supply }})) + {{ rail_margin }}
let chain_wrong = 0
{%- for node in chain.nodes %}
let chain_wrong = chain_wrong + (vecmax(v({{ node }})) gt chain_top) + (vecmin(v({{ node }})) lt -{{ rail_margin }})
{%- endfor %}
{%- for piece in chain.pieces if piece.inner %}
{%- set a = "0" if piece.a == "0" else "v(" ~ piece.a ~ ")" %}{% set b = "0" if piece.b == "0" else "v(" ~ piece.b ~ ")" %}
let chain_wrong = chain_wrong + (vecmin(({{ a }} - {{ b }}) * ({{ a }} - v({{ piece.inner[0] }}))) lt -{{ sign_floor }})
{%- endfor %}
let chain_at = vecmax(time) * (0.5 + chain_wrong)
meas tran chain_guard find v({{ guard_supply }}) at=$&chain_at
