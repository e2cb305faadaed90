* OTA stand-in for the loop benches, ideal differential and common-mode stages of known poles
.subckt vitsa_ota vdd vss inp inn outp outn cmfb nbias pbias obias gsel
.param twopi=6.283185307179586

* INPUT LOAD
* A finite input resistance loads the feedback network, so the benches' voltage and current
* injections differ and only their combination gives the loop gain.
rinp inp vss {input_resistance}
rinn inn vss {input_resistance}

* DIFFERENTIAL STAGES
* Each pole is buffered from the next, so the stages do not load one another.
bfirstp firstp vss v = 0.71 + {diff_gain}/2*(v(inp) - v(inn)) ; 0.71 V, the benches' nodeset on d1p
bfirstn firstn vss v = 0.71 - {diff_gain}/2*(v(inp) - v(inn))
rfirstp firstp d1p 1k
rfirstn firstn d1n 1k
cfirstp d1p vss {1/(twopi*1k*diff_pole1)}
cfirstn d1n vss {1/(twopi*1k*diff_pole1)}
esecondp secondp vss d1p vss 1
esecondn secondn vss d1n vss 1
rsecondp secondp d2p 1k
rsecondn secondn d2n 1k
csecondp d2p vss {1/(twopi*1k*diff_pole2)}
csecondn d2n vss {1/(twopi*1k*diff_pole2)}
ethirdp thirdp vss d2p vss 1
ethirdn thirdn vss d2n vss 1
rthirdp thirdp d3p 1k
rthirdn thirdn d3n 1k
cthirdp d3p vss {1/(twopi*1k*diff_pole3)}
cthirdn d3n vss {1/(twopi*1k*diff_pole3)}

* COMMON-MODE STAGE
bcommon common vss v = 0.6 - {cm_gain}*(v(cmfb) - 0.76)
rcommon common cmpole 1k
ccommon cmpole vss {1/(twopi*1k*cm_pole)}
ecommon cmdrive vss cmpole vss 1
rcmdrive cmdrive cm {output_resistance/2} ; shared by both outputs, so each sees output_resistance

* OUTPUTS
* The differential sources float on the common-mode node, so the differential output
* resistance is zero and the loads on outp and outn add no differential pole.
eoutp outp cm d3p d3n 0.5
eoutn cm outn d3p d3n 0.5

* INPUT PAIR AND TAIL READ BY THE BENCHES
* They sit off the signal path, so the loop gain stays that of the ideal stages. The benches
* find the pair by its nets, a device between tail and foldp or foldn.
itail vdd tailgate {tail_current}
xmref tailgate tailgate vss vss sg13_lv_nmos w=80u l=1u ng=20
xmtail tail tailgate vss vss sg13_lv_nmos w=80u l=1u ng=20
vpairgate pairgate vss 0.9
vpairdrain foldp vss {pair_drain}
xm1p foldp pairgate tail vss sg13_lv_nmos w=72u l=0.5u ng=12
.ends vitsa_ota
