* VITSA DC transfer, gain, offset and output common mode
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
* Range B sweeps to 150 A, because 500 A would rail its outputs.
.param gsel=0
.param full_scale={500 - 350*gsel}

* SUPPLY, RAIL AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
gload load 0 sweep 0 {full_scale}
vsweep sweep 0 0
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
save v(outp) v(outn) v(rail) v(load)

* ZERO AND FULL-SCALE RAIL CURRENT OF THE RANGE
dc vsweep 0 1 1
let vod = v(outp) - v(outn)
let vshunt = v(rail) - v(load)
let gain = (vod[1] - vod[0])/(vshunt[1] - vshunt[0])
let offset = 1e3*vod[0]/gain
let common = (v(outp) + v(outn))/2
let drift = 1e3*vecmax(abs(common - 0.6))

echo "gain_vv = $&gain"
echo "vos_mv = $&offset"
echo "vcm_err_mv = $&drift"
.endc
.end
