* VITSA feedback network, one tapped string of identical rppd units a side
.subckt vitsa_fbnet vdd vss gsel inp inn xp xn outp outn

* STRING FROM INP TO OUTN
* Range A takes xp from tp3, range B from tp1, so the gain is 30/3 or 32/1 units.
xrp1 inp tp1 vss rppd w=4u l=10u                        ; about 667 Ohm, 3 in range A match as one 4 by 30 um unit
xrp2 tp1 tp2 vss rppd w=4u l=10u                        ; same unit
xrp3 tp2 tp3 vss rppd w=4u l=10u                        ; same unit
xrp4 tp3 p4 vss rppd w=4u l=10u                         ; same unit
xrp5 p4 p5 vss rppd w=4u l=10u                          ; same unit
xrp6 p5 p6 vss rppd w=4u l=10u                          ; same unit
xrp7 p6 p7 vss rppd w=4u l=10u                          ; same unit
xrp8 p7 p8 vss rppd w=4u l=10u                          ; same unit
xrp9 p8 p9 vss rppd w=4u l=10u                          ; same unit
xrp10 p9 p10 vss rppd w=4u l=10u                        ; same unit
xrp11 p10 p11 vss rppd w=4u l=10u                       ; same unit
xrp12 p11 p12 vss rppd w=4u l=10u                       ; same unit
xrp13 p12 p13 vss rppd w=4u l=10u                       ; same unit
xrp14 p13 p14 vss rppd w=4u l=10u                       ; same unit
xrp15 p14 p15 vss rppd w=4u l=10u                       ; same unit
xrp16 p15 p16 vss rppd w=4u l=10u                       ; same unit
xrp17 p16 p17 vss rppd w=4u l=10u                       ; same unit
xrp18 p17 p18 vss rppd w=4u l=10u                       ; same unit
xrp19 p18 p19 vss rppd w=4u l=10u                       ; same unit
xrp20 p19 p20 vss rppd w=4u l=10u                       ; same unit
xrp21 p20 p21 vss rppd w=4u l=10u                       ; same unit
xrp22 p21 p22 vss rppd w=4u l=10u                       ; same unit
xrp23 p22 p23 vss rppd w=4u l=10u                       ; same unit
xrp24 p23 p24 vss rppd w=4u l=10u                       ; same unit
xrp25 p24 p25 vss rppd w=4u l=10u                       ; same unit
xrp26 p25 p26 vss rppd w=4u l=10u                       ; same unit
xrp27 p26 p27 vss rppd w=4u l=10u                       ; same unit
xrp28 p27 p28 vss rppd w=4u l=10u                       ; same unit
xrp29 p28 p29 vss rppd w=4u l=10u                       ; same unit
xrp30 p29 p30 vss rppd w=4u l=10u                       ; same unit
xrp31 p30 p31 vss rppd w=4u l=10u                       ; same unit
xrp32 p31 p32 vss rppd w=4u l=10u                       ; same unit
xrp33 p32 outn vss rppd w=4u l=10u                      ; same unit

* STRING FROM INN TO OUTP
xrn1 inn tn1 vss rppd w=4u l=10u                        ; matched to xrp1
xrn2 tn1 tn2 vss rppd w=4u l=10u                        ; same unit
xrn3 tn2 tn3 vss rppd w=4u l=10u                        ; same unit
xrn4 tn3 n4 vss rppd w=4u l=10u                         ; same unit
xrn5 n4 n5 vss rppd w=4u l=10u                          ; same unit
xrn6 n5 n6 vss rppd w=4u l=10u                          ; same unit
xrn7 n6 n7 vss rppd w=4u l=10u                          ; same unit
xrn8 n7 n8 vss rppd w=4u l=10u                          ; same unit
xrn9 n8 n9 vss rppd w=4u l=10u                          ; same unit
xrn10 n9 n10 vss rppd w=4u l=10u                        ; same unit
xrn11 n10 n11 vss rppd w=4u l=10u                       ; same unit
xrn12 n11 n12 vss rppd w=4u l=10u                       ; same unit
xrn13 n12 n13 vss rppd w=4u l=10u                       ; same unit
xrn14 n13 n14 vss rppd w=4u l=10u                       ; same unit
xrn15 n14 n15 vss rppd w=4u l=10u                       ; same unit
xrn16 n15 n16 vss rppd w=4u l=10u                       ; same unit
xrn17 n16 n17 vss rppd w=4u l=10u                       ; same unit
xrn18 n17 n18 vss rppd w=4u l=10u                       ; same unit
xrn19 n18 n19 vss rppd w=4u l=10u                       ; same unit
xrn20 n19 n20 vss rppd w=4u l=10u                       ; same unit
xrn21 n20 n21 vss rppd w=4u l=10u                       ; same unit
xrn22 n21 n22 vss rppd w=4u l=10u                       ; same unit
xrn23 n22 n23 vss rppd w=4u l=10u                       ; same unit
xrn24 n23 n24 vss rppd w=4u l=10u                       ; same unit
xrn25 n24 n25 vss rppd w=4u l=10u                       ; same unit
xrn26 n25 n26 vss rppd w=4u l=10u                       ; same unit
xrn27 n26 n27 vss rppd w=4u l=10u                       ; same unit
xrn28 n27 n28 vss rppd w=4u l=10u                       ; same unit
xrn29 n28 n29 vss rppd w=4u l=10u                       ; same unit
xrn30 n29 n30 vss rppd w=4u l=10u                       ; same unit
xrn31 n30 n31 vss rppd w=4u l=10u                       ; same unit
xrn32 n31 n32 vss rppd w=4u l=10u                       ; same unit
xrn33 n32 outp vss rppd w=4u l=10u                      ; same unit

* END DUMMIES
xrdummy1 vss vss vss rppd w=4u l=10u                    ; keeps the array edge away from active units
xrdummy2 vss vss vss rppd w=4u l=10u                    ; same unit

* TAP SWITCHES
* Each side's switches sit in an NWell of their own on that side's Kelvin input. A tap never
* rises more than about 10 mV above it, so the wells never conduct, even while vdd ramps.
xswap tp3 sela xp inp sg13_lv_pmos w=32u l=0.13u ng=8   ; range A, about 230 Ohm at ss_hot with 0.7 V of gate drive
xswbp tp1 selb xp inp sg13_lv_pmos w=32u l=0.13u ng=8   ; range B, same size so xp sees the same load in both ranges
xswan tn3 sela xn inn sg13_lv_pmos w=32u l=0.13u ng=8   ; matched to xswap
xswbn tn1 selb xn inn sg13_lv_pmos w=32u l=0.13u ng=8   ; matched to xswbp

* SWITCH DRIVE
* gsel sees one small gate. selb is low in range B, sela is low in range A.
xinvbn selb gsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the two range B gates
xinvbp selb gsel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the NMOS width for even edges
xinvan sela selb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the two range A gates
xinvap sela selb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same ratio

.ends vitsa_fbnet
