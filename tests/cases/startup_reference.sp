* Start-up stand-in for vitsa_bias, kit NMOS pieces fed a known current profile

.subckt vitsa_bias vdd vss nbias pbias obias

* CURRENT PROFILE
* ibranch is the operating-point current of the reference branch, and the ramp run reaches it at
* knee volts of vdd. drift shifts the branch while pbias sits at vdd, and the start-up device
* carries inject_ramp or inject_held of the branch with pbias at 0 or at vdd. obias and pbias rest
* at 0 V and start at vdd only in the held run. obias decays with tau, pbias is held for far
* longer than the run, so it sets the held run's final state.
robias obias vss 1k
cobias obias vss {tau/1k}        ; large against the output sources' gates in the reference-alone bench
rpbias pbias vss 1g
cpbias pbias vss 100n               ; holds pbias against the ramp that the gate loads couple in
bshape shape vss v = min(1, v(vdd)/{knee})*(1 + v(obias)/{vdd} + {drift}*v(pbias)/{vdd})
bfraction fraction vss v = {inject_ramp} + ({inject_held} - {inject_ramp})*v(pbias)/{vdd}

* REFERENCE BRANCH
* Two equal pieces in opposite orientations share the branch current, so each carries half.
bref vss ngate i = {ibranch}*v(shape)
X4 ngate ngate vss vss sg13_lv_nmos w=2u l=8u ng=1
X9 vss ngate ngate vss sg13_lv_nmos w=2u l=8u ng=1

* START-UP DEVICE
* Two equal pieces from pgate to vss in opposite orientations, gated by sense, which follows pgate
* through a resistor, so they carry the injected current as one diode.
binject vss pgate i = {ibranch}*v(shape)*v(fraction)
rsense sense pgate 1k
X2 pgate sense vss vss sg13_lv_nmos w=0.5u l=2u ng=1
X7 vss sense pgate vss sg13_lv_nmos w=0.5u l=2u ng=1

* DEVICES THAT ARE NEITHER
X5 rsrc ngate vss vss sg13_lv_nmos w=4u l=8u ng=1
X6 nbias ngate vss vss sg13_lv_nmos w=4u l=8u ng=1
X8 vss vss vss vss sg13_lv_nmos w=4u l=8u ng=1

* NODES NAMED BY THE BENCHES
rrsrc rsrc vss 1meg
rnbias nbias vss 1meg
.ends vitsa_bias

.subckt vitsa vdd vss inp inn vocm outp outn gsel
xbias vdd vss nbias pbias obias vitsa_bias
rcmfb cmfb vss 1meg
routp outp vocm 1meg
routn outn vocm 1meg
.ends vitsa
