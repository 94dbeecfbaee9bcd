* With the kit's res_xhigh_po a Newton, gmin-stepped or source-stepped operating point can land on a root far from
* the block's own, with a divider node below ground or vout above the supply. The sweep therefore starts from the
* end of a transient in which the supply steps on with every node at 0 V, {{ op_stop_us }} us long in steps of at most
* {{ op_step_us }} us, so that the block starts up as it does on the bench. A run whose vout then lies outside
* {{ op_low }} to {{ op_high }} V, or whose OTA inputs are more than {{ (balance_v * 1e3)|round|int }} mV apart, is voided.
optran 0 0 0 {{ op_step_us }}u {{ op_stop_us }}u 0
