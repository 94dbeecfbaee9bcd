xdut vdd 0 pd idiode itail iptat ready stup_bias
vpd pd 0 {{ power_down }}
vdiode idiode 0 {{ output_voltage }}
vtail itail 0 {{ output_voltage }}
vptat iptat 0 {{ output_voltage }}
