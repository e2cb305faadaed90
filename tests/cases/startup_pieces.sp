* Extracted vitsa_bias in Magic's manner, beside a cell that holds the same nets

.subckt vitsa_ota vdd vss inp inn outp outn cmfb nbias pbias obias gsel
X1 ngate ngate vss vss sg13_lv_nmos w=4u l=8u
X2 pgate sense vss vss sg13_lv_nmos w=0.5u l=2u
.ends vitsa_ota

.subckt vitsa_bias vdd vss nbias pbias obias
* reference branch, one finger in each orientation, one written over a continuation
X41 ngate ngate vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X17 vss ngate ngate vss sg13_lv_nmos
+ ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
* start-up device in both orientations
X1 pgate sense vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
x23 VSS SENSE PGATE VSS SG13_LV_NMOS W=0.5U L=2U          ; upper case, as some writers give it
* neither
X2 pgate ngate rsrc vss sg13_lv_nmos w=4u l=8u
X19 sense ngate vss vss sg13_lv_nmos w=2u l=8u
X36 pbias ngate vss vss sg13_lv_nmos w=4u l=8u
X5 ngate pgate vdd vdd sg13_lv_pmos w=8u l=2u
X4 ngate ngate vss vdd sg13_lv_pmos w=8u l=2u
X10 sense vss vdd vdd sg13_lv_pmos w=0.3u l=20u
X11 vss vss vss vss sg13_lv_nmos w=4u l=8u
X30 vss sense vss vss sg13_lv_nmos w=0.5u l=2u
X27 vss rsrc vss rppd l=42u w=1u b=1 ps=0.18u
C0 ngate vss 1f
Rfloat0 net_n22_5_n3_6 0 1e15
.ends vitsa_bias
