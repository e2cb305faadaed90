* Linear stand-in for the vitsa channel

.subckt linear_bias vss
rngate ngate vss 1meg
rpgate pgate vss 1meg
rrsrc rsrc vss 1meg
rsense sense vss 1meg
.ends linear_bias

.subckt linear_ota vss
rd1p d1p vss 1meg
rd1n d1n vss 1meg
.ends linear_ota

.subckt vitsa vdd vss inp inn vocm outp outn gsel
xbias vss linear_bias
xota vss linear_ota
rnbias nbias vss 1meg
rpbias pbias vss 1meg
rcmfb cmfb vss 1meg

* NOISE SOURCE AT THE INPUT
rnoise noise vss {rnoise}

* OUTPUTS
* offset is in volts at the output, cm_zero and cm_full are the common-mode errors at 0 and
* 50 mV of shunt voltage, and supply_gain is the differential output per volt of vdd.
bdiff diff vss v = {gain}*(v(inp) - v(inn) + v(noise)) + {offset} + {supply_gain}*v(vdd)
bcommon common vss v = 0.6 + {cm_zero} + ({cm_full} - {cm_zero})*(v(inp) - v(inn))/0.05
boutp outp vss v = v(common) + v(diff)/2
boutn outn vss v = v(common) - v(diff)/2
.ends vitsa
