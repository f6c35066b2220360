togglecurrent dc transfer ${cell} ${arc} ${corner}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.temp ${temp}
.options ${dc_options}
vdd vdd 0 ${vdd}
vss vss 0 0
${body}
.control
dc ${sweep}
${write}
.endc
.end
