* forecastlib ${purpose}: ${cell} at ${corner}
.lib "${model_lib}" ${section}
${subckt}
.param vdd=${vdd}
.temp ${temp}
.option ${options}

vpower ${power_pin} 0 {vdd}
vground ${ground_pin} 0 0
${sources}

xdut ${ports} ${cell}

${nodeset}
.end
