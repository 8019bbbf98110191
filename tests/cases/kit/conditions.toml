# A kit whose Liberty is conditions.lib in the folder named by FL_TEST_KIT_ROOT. Only the
# corner "nominal" matches the file's operating conditions.
name = "conditions"
pdk = "none"
root = "${FL_TEST_KIT_ROOT}"
spiceinit = "spiceinit"
sourcepath = []
model_lib = "models.lib"
netlist = "cells.spice"
verilog = "cells.v"
lef = "cells.lef"
cells = "cells"
power_pin = "VDD"
ground_pin = "VSS"
delay_template = "delay_3x3"
constraint_template = "constraint_3x3"

[devices.nmos]
name = "nch"
tox_nm = 2.0

[devices.pmos]
name = "pch"
tox_nm = 2.0

[[corner]]
name = "nominal"
process = "tt"
section = "tt"
vdd = 1.2
temp = 25
liberty = "conditions.lib"

[[corner]]
name = "other_voltage"
process = "tt"
section = "tt"
vdd = 1.32
temp = 25
liberty = "conditions.lib"

[[corner]]
name = "other_temperature"
process = "tt"
section = "tt"
vdd = 1.2
temp = 125
liberty = "conditions.lib"
