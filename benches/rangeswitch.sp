* VITSA range switch at a steady rail current
.include benches/fixture.sp
.include circuits/vitsa.sp

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* RAIL AT 100 A, INSIDE BOTH RANGES
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 100
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k

* GSEL TO RANGE B AT 25 US AND BACK AT 31 US, 10 NS EDGES
vgsel gselsource 0 pwl(0 0 25u 0 25.01u {vdd} 31u {vdd} 31.01u 0)
rgsel gselsource gsel 1k

* CHANNEL
xdut vdd 0 inp inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

.control
set num_threads=1
save v(outp) v(outn) v(rail) v(load)
tran 5n 37u 0 10n uic
let vod = v(outp) - v(outn)
let vshunt = v(rail) - v(load)
wrdata switch.txt vod vshunt
.endc
.end
