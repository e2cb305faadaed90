* Tap switch stand-in for vitsa_fbnet, ideal strings and small kit switches
.subckt vitsa_fbnet vdd vss gsel inp inn xp xn outp outn
rp1 inp tp1 1k
rp2 tp1 tp3 2k
rp3 tp3 outn 30k
rn1 inn tn1 1k
rn2 tn1 tn3 2k
rn3 tn3 outp 30k

xswap tp3 sela xp inp sg13_lv_pmos w=0.5u l=0.13u ng=1
xswbp tp1 selb xp inp sg13_lv_pmos w=0.5u l=0.13u ng=1
xswan tn3 sela xn inn sg13_lv_pmos w=0.5u l=0.13u ng=1
xswbn tn1 selb xn inn sg13_lv_pmos w=0.5u l=0.13u ng=1

xinvbn selb gsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvbp selb gsel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvan sela selb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvap sela selb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Known capacitance on the inputs
cextrap xp vss {extra}
cextran xn vss {extra}
.ends vitsa_fbnet
