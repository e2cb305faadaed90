* VITSA current-sense channel
.subckt vitsa vdd vss inp inn vocm outp outn gsel

xbias vdd vss nbias pbias obias vitsa_bias
xota vdd vss xp xn outp outn cmfb nbias pbias obias gsel vitsa_ota
xcmfb vdd vss outp outn vocm nbias cmfb vitsa_cmfb
xfbnet vdd vss gsel inp inn xp xn outp outn vitsa_fbnet
xwires outp outn xp xn cmfb nbias pbias obias gsel vss vitsa_wires

.ends vitsa

* WIRE LOAD ESTIMATES BETWEEN BLOCKS
* The drawn cells carry their own extracted wiring, so only the nets that join blocks are estimated here.
.subckt vitsa_wires outp outn xp xn cmfb nbias pbias obias gsel vss
cwoutp outp vss 20f
cwoutn outn vss 20f
cwxp xp vss 10f
cwxn xn vss 10f
cwcmfb cmfb vss 15f
cwnbias nbias vss 15f
cwpbias pbias vss 10f
cwobias obias vss 10f
cwgsel gsel vss 10f
.ends vitsa_wires
