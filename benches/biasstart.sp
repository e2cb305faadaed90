VITSA reference alone, start-up from a supply ramp and from a held zero state

.param held=0

* SUPPLY
* The DC value serves the operating point and the PWL the transients.
vsupply supply 0 dc {vdd} pwl(0 {held*vdd} 10u {vdd})
rsupply supply vdd 1

* REFERENCE
xdut vdd 0 nbias pbias obias vitsa_bias

* GATE LOADS
* The gates that each output feeds in the channel. Every drain sits on its own source, so the loads
* carry no current and each channel loads its gate whole, more than it does in saturation.
xmtail 0 nbias 0 0 sg13_lv_nmos w=120u l=1u ng=30       ; OTA tail
xmcasn 0 nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1          ; OTA cascode bias
xmcmtail 0 nbias 0 0 sg13_lv_nmos w=24u l=1u ng=6       ; error amplifier tail
xm3p vdd pbias vdd vdd sg13_lv_pmos w=224u l=1u ng=32   ; OTA fold sources
xm3n vdd pbias vdd vdd sg13_lv_pmos w=224u l=1u ng=32
xmncasp vdd pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4  ; OTA cascode and sink bias
xmnsinkp vdd pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xm6p vdd obias vdd vdd sg13_lv_pmos w=432u l=0.5u ng=54 ; OTA output sources
xm6n vdd obias vdd vdd sg13_lv_pmos w=432u l=0.5u ng=54

* WIRES BETWEEN BLOCKS, as estimated in circuits/vitsa.sp
cwnbias nbias 0 15f
cwpbias pbias 0 10f
cwobias obias 0 10f

* INITIAL STATE
* The operating point is found from the nodeset. The held run keeps every node
* of the block at its zero-current level, with the start-up gate low, until the
* transient begins. In the ramp run these levels are all 0 V, like the supply.
.nodeset v(xdut.ngate)=0.45 v(xdut.pgate)=0.7 v(nbias)=0.35 v(pbias)=0.75
.ic v(xdut.ngate)=0 v(xdut.rsrc)=0 v(xdut.sense)=0 v(nbias)=0
+ v(xdut.pgate)={held*vdd} v(pbias)={held*vdd} v(obias)={held*vdd}

* MEASUREMENT
* measure.startbench places benches/startup_measure.sp here, with the probes of the
* reference branch and the start-up device that it finds in the run's netlist.

.end
