* VITSA feedback network of identical rppd units
.subckt vitsa_fbnet inp inn xp xn outp outn vss

* INPUT RESISTORS
xrinp inp xp vss rppd w=4u l=30u                        ; one unit, about 2 kOhm, 4 um wide for ratio matching
xrinn inn xn vss rppd w=4u l=30u                        ; same unit

* FEEDBACK RESISTORS
xrfp1 outn fp1 vss rppd w=4u l=30u                      ; ten units in series give exactly ten times Rin
xrfp2 fp1 fp2 vss rppd w=4u l=30u                       ; same unit
xrfp3 fp2 fp3 vss rppd w=4u l=30u                       ; same unit
xrfp4 fp3 fp4 vss rppd w=4u l=30u                       ; same unit
xrfp5 fp4 fp5 vss rppd w=4u l=30u                       ; same unit
xrfp6 fp5 fp6 vss rppd w=4u l=30u                       ; same unit
xrfp7 fp6 fp7 vss rppd w=4u l=30u                       ; same unit
xrfp8 fp7 fp8 vss rppd w=4u l=30u                       ; same unit
xrfp9 fp8 fp9 vss rppd w=4u l=30u                       ; same unit
xrfp10 fp9 xp vss rppd w=4u l=30u                       ; same unit
xrfn1 outp fn1 vss rppd w=4u l=30u                      ; same unit
xrfn2 fn1 fn2 vss rppd w=4u l=30u                       ; same unit
xrfn3 fn2 fn3 vss rppd w=4u l=30u                       ; same unit
xrfn4 fn3 fn4 vss rppd w=4u l=30u                       ; same unit
xrfn5 fn4 fn5 vss rppd w=4u l=30u                       ; same unit
xrfn6 fn5 fn6 vss rppd w=4u l=30u                       ; same unit
xrfn7 fn6 fn7 vss rppd w=4u l=30u                       ; same unit
xrfn8 fn7 fn8 vss rppd w=4u l=30u                       ; same unit
xrfn9 fn8 fn9 vss rppd w=4u l=30u                       ; same unit
xrfn10 fn9 xn vss rppd w=4u l=30u                       ; same unit

* END DUMMIES
xrdummy1 vss vss vss rppd w=4u l=30u                    ; keeps the array edge away from active units
xrdummy2 vss vss vss rppd w=4u l=30u                    ; same unit

.ends vitsa_fbnet
