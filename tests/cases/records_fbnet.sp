* Range-switching feedback network stand-in for the record decks, noiseless ideal legs
.subckt vitsa_fbnet vdd vss gsel inp inn xp xn outp outn

* Each leg carries (v(a) - v(b))/R, with the range A value of R while gsel is below half of vdd
* and the range B value above it.
binp inp xp i = (v(inp) - v(xp))/(v(gsel) > v(vdd)/2 ? {input_b} : {input_a})
binn inn xn i = (v(inn) - v(xn))/(v(gsel) > v(vdd)/2 ? {input_b} : {input_a})
bfeedbackp outn xp i = (v(outn) - v(xp))/(v(gsel) > v(vdd)/2 ? {feedback_b} : {feedback_a})
bfeedbackn outp xn i = (v(outp) - v(xn))/(v(gsel) > v(vdd)/2 ? {feedback_b} : {feedback_a})
.ends vitsa_fbnet
