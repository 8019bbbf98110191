* forecastlib ${purpose}: ${cell} at ${corner}
.lib "${model_lib}" ${section}
${subckt}
.param vdd=${vdd}
.temp ${temp}
.option ${options}

* supplies
vpower ${power_pin} 0 {vdd}
vground ${ground_pin} 0 0

* inputs
${sources}

* loads
${loads}

xdut ${ports} ${cell}

${initial}
${save}
.end
