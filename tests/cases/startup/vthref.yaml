# Trim settings of the top cell, as the start-up bench reads them
cell:       vthref
kit:        sky130A
pins:       [vdd, vss, vref]
trim_bits:  6
params:     {nominal_code: 16}
