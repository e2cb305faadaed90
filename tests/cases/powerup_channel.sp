* Power-up stand-in for the vitsa channel, a resistive load on each Kelvin input
.subckt vitsa vdd vss inp inn vocm outp outn gsel
rinp inp outn {load_p}
routn outn vss 2k
rinn inn outp {load_n}
routp outp vss 2k

* A well that conducts from inp until the supply is up
bwell inp vss i = {well} * max(0, 1 - v(vdd)/1.2)
.ends vitsa
