* Start-up stand-in for the vitsa channel, a kit NMOS reference fed a known current profile

.subckt startup_bias vdd vss nbias pbias

* CURRENT PROFILE
* ibranch is the operating-point current of xm1, and the ramp run reaches it at knee volts of
* vdd. drift shifts the branch while pbias sits at vdd, and xm11 carries inject_ramp or
* inject_held of the branch with pbias at 0 or at vdd. pgate and pbias rest at 0 V and start at vdd only in the held run. pgate decays with tau,
* pbias is held for far longer than the run, so it sets the held run's final state.
rpgate pgate vss 1meg
cpgate pgate vss {tau/1meg}
rpbias pbias vss 1g
cpbias pbias vss 1n
bshape shape vss v = min(1, v(vdd)/{knee})*(1 + v(pgate)/{vdd} + {drift}*v(pbias)/{vdd})
bfraction fraction vss v = {inject_ramp} + ({inject_held} - {inject_ramp})*v(pbias)/{vdd}

* REFERENCE BRANCH AND START-UP DEVICE
bref vss ngate i = {ibranch}*v(shape)
xm1 ngate ngate vss vss sg13_lv_nmos w=4u l=8u ng=1
binject vss start i = {ibranch}*v(shape)*v(fraction)
xm11 start start vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* NODES NAMED BY THE BENCH
rrsrc rsrc vss 1meg
rsense sense vss 1meg
rnbias nbias vss 1meg
.ends startup_bias

.subckt startup_ota vss
rd1p d1p vss 1meg
rd1n d1n vss 1meg
.ends startup_ota

.subckt vitsa vdd vss inp inn vocm outp outn gsel
xbias vdd vss nbias pbias startup_bias
xota vss startup_ota
rcmfb cmfb vss 1meg
routp outp vocm 1meg
routn outn vocm 1meg
.ends vitsa
