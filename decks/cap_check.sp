togglecurrent capacitance check ${cell} ${arc} ${corner}
.lib cornerMOSlv.lib ${section}
.include probe.sp
.temp ${temp}
vdd vdd 0 ${vdd}
vss vss 0 0
${body}
.control
ac lin 1 ${frequency} ${frequency}
write result.raw ${vectors}
.endc
.end
