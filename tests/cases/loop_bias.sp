* Bias stand-in for the loop benches, a resistive load on each bias net
.subckt vitsa_bias vdd vss nbias pbias obias
rngate ngate vss 1meg
rpgate pgate vss 1meg
rnbias nbias vss 1meg
rpbias pbias vss 1meg
robias obias vss 1meg
.ends vitsa_bias
