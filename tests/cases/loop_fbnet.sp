* Feedback network stand-in for the loop benches, ideal resistors
.subckt vitsa_fbnet vdd vss gsel inp inn xp xn outp outn
rinp inp xp {input_feed}
rinn inn xn {input_feed}
rfeedbackp outn xp {feedback}
rfeedbackn outp xn {feedback}
.ends vitsa_fbnet
