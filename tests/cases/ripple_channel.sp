* Ripple stand-in for the vitsa channel, a divider on each Kelvin input with a known imbalance

.subckt ripple_bias vss
rngate ngate vss 1meg
rpgate pgate vss 1meg
.ends ripple_bias

.subckt ripple_ota vss
rd1p d1p vss 1meg
rd1n d1n vss 1meg
.ends ripple_ota

.subckt vitsa vdd vss inp inn vocm outp outn gsel
xbias vss ripple_bias
xota vss ripple_ota
rnbias nbias vss 1meg
rpbias pbias vss 1meg
rcmfb cmfb vss 1meg
robias obias vss 1meg

* INPUT DIVIDERS
* imbalance raises the upper resistor on inp and lowers it on inn. bypass sits across each of
* the four resistors, and cap_p loads the inp side's tap alone.
rtopp inp tapp {10k*(1 + imbalance)}
rbottomp tapp vss 10k
rtopn inn tapn {10k*(1 - imbalance)}
rbottomn tapn vss 10k
ctopp inp tapp {bypass}
cbottomp tapp vss {bypass + cap_p}
ctopn inn tapn {bypass}
cbottomn tapn vss {bypass}

* OUTPUTS
* The differential gain is that of the range that gsel selects, gain_a or gain_b.
bdiff diff vss v = (v(gsel) > v(vdd)/2 ? {gain_b} : {gain_a})*(v(tapp) - v(tapn))
boutp outp vss v = 0.6 + v(diff)
boutn outn vss v = 0.6 - v(diff)
.ends vitsa
