* VITSA model bench, transistor channel: OTA gain in the loop, closed-loop gain and offset
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY, RAIL AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* CHANNEL, DRIVEN AT A SOURCE IN THE RAIL-SIDE KELVIN LEAD
vsense inp inpdut dc 0 ac 1
xdut vdd 0 inpdut inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xp) v(xdut.xn)

* OPERATING POINT
* The OTA's own offset is what its inputs hold apart at zero rail current, less vod/a0.
op
let vcm = (v(outp) + v(outn))/2
echo "operating point: output common mode $&vcm V"
if abs(vcm - 0.6) > 0.05
  echo "error: output common mode out of range, no model data written"
  quit 1
end
let vod = v(outp) - v(outn)
let vid = v(xdut.xp) - v(xdut.xn)
wrdata op.txt vod vid

* OTA GAIN IN THE LOOP AND CLOSED-LOOP GAIN
* The OTA is measured where it works, loaded by the feedback network, the wires and the ADC.
ac dec 40 100 1g
let ota = (v(outp) - v(outn))/(v(xdut.xp) - v(xdut.xn))
let closed = v(outp) - v(outn)
wrdata ota.txt ota
wrdata closed.txt closed
.endc
.end
