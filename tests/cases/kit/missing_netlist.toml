# every key but netlist
name = "missing_netlist"
pdk = "none"
root = "/nonexistent/kit"
spiceinit = "spiceinit"
sourcepath = []
model_lib = "models.lib"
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
