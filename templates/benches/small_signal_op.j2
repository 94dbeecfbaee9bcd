* The kit's res_xhigh_po gives the block operating points far from its own, where a divider node sits below
* ground or vout above the supply. Nodesets at the regulated levels steer the solution, and gmin stepping,
* which lands on those roots, is left out. The sweep keeps its own operating point, and a run whose vout
* settles outside {{ op_low }} to {{ op_high }} V, or with the OTA's inputs more than {{ (balance_v * 1e3)|round|int }} mV apart, is voided.
.option gminsteps=0 keepopinfo
{%- for copy in copies %}
{%- for node, level in nodesets %}
.nodeset v({{ node.replace("xdut.", "xdut" ~ copy ~ ".") if node.startswith("xdut.") else node ~ copy }})={{ level }}
{%- endfor %}
{%- endfor %}
