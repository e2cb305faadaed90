* Stand-in for the vitsa channel whose Kelvin inputs draw no current

.subckt vitsa vdd vss inp inn vocm outp outn gsel
bdiff diff vss v = 5*(v(inp) - v(inn))
boutp outp vss v = 0.6 + v(diff)
boutn outn vss v = 0.6 - v(diff)
.ends vitsa
