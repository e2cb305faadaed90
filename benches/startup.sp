VITSA bias start-up from a supply ramp and from a held zero state

.include benches/fixture.sp
.include circuits/vitsa.sp

.param held=0 gsel=0

* SUPPLY
* The DC value serves the operating point and the PWL the transients.
vsupply supply 0 dc {vdd} pwl(0 {held*vdd} 10u {vdd})
rsupply supply vdd 1

* RAIL AND REFERENCE
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 dc {gsel*vdd} pwl(0 {held*gsel*vdd} 10u {gsel*vdd})
rgsel gselsource gsel 1k

* CHANNEL
xdut vdd 0 inp inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* INITIAL STATE
* The operating point is found from the nodeset. The held run keeps every node
* of the block at its zero-current level, with the start-up gate low, until the
* transient begins. In the ramp run these levels are all 0 V, like the supply.
.nodeset v(xdut.xbias.ngate)=0.45 v(xdut.xbias.pgate)=0.7 v(xdut.nbias)=0.35 v(xdut.pbias)=0.75
.ic v(xdut.xbias.ngate)=0 v(xdut.xbias.rsrc)=0 v(xdut.xbias.sense)=0 v(xdut.nbias)=0
+ v(xdut.xbias.pgate)={held*vdd} v(xdut.pbias)={held*vdd} v(xdut.obias)={held*vdd}

* MEASUREMENT
* measure.startbench places benches/startup_measure.sp here, with the probes of the
* reference branch and the start-up device that it finds in the run's netlist.

.end
