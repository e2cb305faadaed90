* Range-switching stand-in for the vitsa channel

.subckt vitsa vdd vss inp inn vocm outp outn gsel

* GAIN OF THE SELECTED RANGE
* gain_a with gsel below half of vdd, gain_b above, settling with tau_a or tau_b of the range
* reached, so each direction of a switch has a time constant of its own.
bfast fast vss v = (v(gsel) > v(vdd)/2 ? {gain_b} : {gain_a})*(v(inp) - v(inn))
bpole vss slow i = 1p*(v(fast) - v(slow))/(v(gsel) > v(vdd)/2 ? {tau_b} : {tau_a})
cpole slow vss 1p

* SUPPLY CURRENT, 0.8 MA
rsupply vdd vss 1.5k

* OUTPUTS
boutp outp vss v = 0.6 + v(slow)/2
boutn outn vss v = 0.6 - v(slow)/2
.ends vitsa
