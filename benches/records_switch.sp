* VITSA record, the fitted OTA model in the channel while gsel switches ranges at a steady rail current
.include benches/fixture.sp
.include circuits/vitsa.sp
.include model/vitsa_model.sp
.include model_parameters.spice

* SUPPLY FOR THE SWITCH DRIVE OF THE FEEDBACK NETWORK
vsupply supply 0 {vdd}
rsupply supply vdd 1

* RAIL AT 100 A, INSIDE BOTH RANGES, WITH 20 MVPP RIPPLE AT 1 MHZ
* The ripple stays on because the switch moves the OTA inputs' common mode from (10 Vs + vo)/11
* to (32 Vs + vo)/33, and any ripple that the new ratio turns differential lands in the band.
vrail railsource 0 dc {vrail} sin({vrail} 10m 1meg)
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 100
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k

* GSEL TO RANGE B AT 5 US AND BACK AT 11 US, 10 NS EDGES
vgsel gselsource 0 pwl(0 0 5u 0 5.01u {vdd} 11u {vdd} 11.01u 0)
rgsel gselsource gsel 1k

* CHANNEL WITH THE MODEL IN PLACE OF THE OTA
xdut vdd 0 inp inn vocm outp outn gsel vitsa_model
xadc outp outn 0 adc_load

.control
set num_threads=1
save v(outp) v(outn) v(rail) v(load)
* The run starts from the operating point in range A, so the first edge comes after 5 us of rest.
tran 5n 17u
let vod = v(outp) - v(outn)
let vshunt = v(rail) - v(load)
wrdata switch.txt vod vshunt
.endc
.end
