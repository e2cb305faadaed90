* VITSA channel from power-up through the rail-current staircase
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* RAIL WITH 20 MVPP RIPPLE AT 1 MHZ
vrail railsource 0 dc {vrail} sin({vrail} 10m 1meg)
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 pwl(0 0 10u {gsel*vdd})
rgsel gselsource gsel 1k

* RAIL CURRENT STAIRCASE, 20 NS EDGES
iload load 0 pwl(0 -50 30u -50 30.02u 0 33u 0 33.02u 100 36u 100 36.02u 250
+ 39u 250 39.02u 400 42u 400 42.02u 500)

* CHANNEL
xdut vdd 0 inp inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

.control
set num_threads=1
save v(outp) v(outn) v(rail) v(load) i(vsupply)
tran 10n 45u 0 20n uic
let vod = v(outp) - v(outn)
let vshunt = v(rail) - v(load)
let idd = -i(vsupply)
wrdata channel.txt vod vshunt
wrdata idd.txt idd
.endc
.end
