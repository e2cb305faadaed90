.subckt vitsa_bias vdd vss nbias pbias obias

* BETA MULTIPLIER CORE
xm1 ngate ngate vss vss sg13_lv_nmos w=4u l=8u ng=1       ; long against drain-induced shift, width sets the branch with xr1
xm2 pgate ngate rsrc vss sg13_lv_nmos w=32u l=8u ng=8     ; eight units of xm1, the multiplier ratio
xr1 rsrc vss vss rppd w=1u l=42.2u b=1                    ; about 22 kOhm, gives 9.6 uA in the branch at tt
xm3 ngate pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=4      ; mirror of xm4 into xm1
xm4 pgate pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=4      ; wide so that xm2 keeps its margin at 1.08 V and 105 C

* OUTPUT BRANCHES
xm5 nbias pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=4      ; copy of xm4
xm7 nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1       ; the channel's NMOS unit, so its mirrors scale by width
xm6 pbias ngate vss vss sg13_lv_nmos w=4u l=8u ng=1       ; copy of xm1
xm8 pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4      ; four PMOS units, so one unit carries a quarter of the branch
xm12 obias ngate vss vss sg13_lv_nmos w=4u l=8u ng=1      ; copy of xm1
xm13 obias obias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8   ; a quarter of the pbias density, so the output sources sit near moderate inversion

* START-UP
xm9 sense ngate vss vss sg13_lv_nmos w=2u l=8u ng=1       ; half of xm1, at least six times the pull-up at every corner
xm10 sense vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1     ; weak pull-up, 0.3 to 0.8 uA over the corners
xm11 pgate sense vss vss sg13_lv_nmos w=0.5u l=2u ng=1    ; narrow and long for little leakage when off

.ends
