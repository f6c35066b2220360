# Straight ramps at slews and loads that lie off the shipped index of every cell of the first release.
[[case]]
slew_ns = 0.0412
load_pf = 0.0031

[[case]]
slew_ns = 0.0412
load_pf = 0.0517

[[case]]
slew_ns = 0.2517
load_pf = 0.0163

[[case]]
slew_ns = 0.2517
load_pf = 0.1443

[[case]]
slew_ns = 0.9125
load_pf = 0.0892

[[case]]
slew_ns = 1.8731
load_pf = 0.2644
