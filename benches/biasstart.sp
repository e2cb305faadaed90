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

.control
set num_threads=1
option method=gear reltol=1e-4
set tstop = 40u

* The currents in braces are written in by measure.startbench, which finds the reference
* branch and the start-up device in the netlist of the run.

* OPERATING POINT
* Turn off the transient fallback so a failed operating point stops the run.
optran 1 1 1 0 1u 0
op
let iop = {reference}
set iop = "$&iop"
echo "reference branch at the operating point: $iop A"

* RAMP (0) AND HELD ZERO STATE (1)
let ready_us = 1000
let injection_pct = 100
if $iop < 1u
  echo "reference branch dead at the operating point"
else
  set readies = ( )
  set injections = ( )
  foreach state 0 1
    alterparam held=$state
    reset
    save {probes}
    tran 20n $tstop 0 50n

    let iref = {reference}
    let istart = {start}
    let last = length(time) - 1
    let outside = abs(iref/$iop - 1) gt 0.02
    let ready = 1e6*vecmax(time*outside)
    let injection = 100
    if iref[last] > 1u
      let injection = 100*abs(istart[last])/iref[last]
    end

    * A run that stops early or ends outside the band gets 1000 us.
    if outside[last] > 0.5
      let ready = 1000
    end
    if time[last] < 0.999*$tstop
      let ready = 1000
    end
    echo "state $state: ready after $&ready us, start-up device at $&injection % of the branch"
    set readies = ( $readies $&ready )
    set injections = ( $injections $&injection )
  end

  * WORSE OF THE TWO RUNS
  let ready_us = 0
  foreach value $readies
    if $value > ready_us
      let ready_us = $value
    end
  end
  let injection_pct = 0
  foreach value $injections
    if $value > injection_pct
      let injection_pct = $value
    end
  end
end

echo "ready_us = $&ready_us"
echo "injection_pct = $&injection_pct"
.endc

.end
