* VITSA model bench, the fitted OTA model closed in the channel
.include benches/fixture.sp
.include circuits/vitsa.sp
.include model/vitsa_model.sp
.include model_parameters.spice

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY, RAIL AND REFERENCE
* The supply feeds only the switch drive of the feedback network.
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

* MODEL CHANNEL, DRIVEN AT A SOURCE IN THE RAIL-SIDE KELVIN LEAD
vsense inp inpdut dc 0 ac 1
xdut vdd 0 inpdut inn vocm outp outn gsel vitsa_model
xadc outp outn 0 adc_load

.control
set num_threads=1
save v(outp) v(outn)
op
ac dec 40 100 1g
let closed = v(outp) - v(outn)
wrdata model_closed.txt closed
.endc
.end
