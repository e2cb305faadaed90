* VITSA model bench, the fitted OTA model closed in the channel
.include benches/fixture.sp
.include circuits/vitsa.sp
.include model_parameters.spice

* SUPPLY, RAIL AND REFERENCE
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k

* CHANNEL WITH THE MODEL IN PLACE OF THE OTA, ITS COMMON-MODE LOOP AND BIAS
vsense inp inpdut dc 0 ac 1
xfbnet inpdut inn xp xn outp outn 0 vitsa_fbnet
nota xp xn outp outn vocm 0 vitsa_ota_fit
* The bias and common-mode nets of the wire estimate are not in the model, so they are grounded.
xwires outp outn xp xn 0 0 0 0 vitsa_wires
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
