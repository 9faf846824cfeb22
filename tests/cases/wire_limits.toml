# Specification part of the wire table's test configuration
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, wire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = {rscale = 1.2, cscale = 1.2, wire = 0.15e-15}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.8, wire = 0.15e-15}

[[spec]]
name = "range_high"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "range_high_cold"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"
corners = ["ss"]
at = {temp = -40}

[[spec]]
name = "range_high_wire2x"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"
stretch = true
at = {wire = 3e-16}

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "spe_mismatch"
figure = "pfdcp.spe_worst_ps"
max = 15.0
unit = "ps"
