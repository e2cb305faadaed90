* VITSA saturation margin of every device
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
* Full scale is 500 A in range A and 156 A in range B, so the rail current is a fraction of it.
.param gsel=0
.param full_scale={500 - 344*gsel}

* SUPPLY, RAIL AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
gload load 0 sweep 0 {full_scale}
vsweep sweep 0 0
vfullscale fullscale 0 {full_scale}
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* CHANNEL
xdut vdd 0 inp inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1
set altshow
listing > netlist.txt

* BOTH ENDS OF FULL SCALE AND ZERO RAIL CURRENT
* Every transistor's VDS, VDSsat and current go to one file per operating point, read after
* the run by measure.devices, which finds the devices by name whether drawn or schematic.
* The node voltages go beside them for the supply record with wire resistance.
foreach fraction -0.1 0 1
  alter vsweep dc = $fraction
  op
  let common = (v(outp) + v(outn))/2
  let vod = v(outp) - v(outn)
  let current = v(sweep)*v(fullscale)
  echo "operating point at $&current A: differential output $&vod V, common mode $&common V"
  if abs(common - 0.6) > 0.05
    echo "error: output common mode $&common V at $&current A, the channel is not at its operating point"
    quit 1
  end
  show all : vds vdss ids gm gmb gds > devices_{$fraction}.txt
  print all > nodes_{$fraction}.txt
  destroy all
end
.endc
.end
