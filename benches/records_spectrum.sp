* VITSA record, input-referred noise at the shunt of the transistor channel and of the model channel
.include benches/fixture.sp
.include circuits/vitsa.sp
.include model/vitsa_model.sp
.include model_parameters.spice

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0
.csparam range_gain={10 + 22*gsel}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1

* TRANSISTOR CHANNEL, REFERRED AT A SOURCE IN THE RAIL-SIDE KELVIN LEAD
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k
vsense inp inpdut dc 0 ac 1
xdut vdd 0 inpdut inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* MODEL CHANNEL, REFERRED THE SAME WAY
vmrail mrailsource 0 {vrail}
rmrail mrailsource mrail 50u
xmshunt mrail mload minp minn kelvin_shunt
imload mload 0 0
vmvocm mvocmsource 0 0.6
rmvocm mvocmsource mvocm 1k
rmgsel gselsource mgsel 1k
vmsense minp minpdut dc 0 ac 1
xmdut vdd 0 minpdut minn mvocm moutp moutn mgsel vitsa_model
xmadc moutp moutn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1

* SIGNAL GAIN CHECK
* A dead channel has no output noise and would read as quiet, so both gains from the shunt
* to the output at 1 MHz must be within a factor of two of the range's gain first.
ac lin 1 1meg 1meg
let transistor_gain = abs(v(outp) - v(outn))
let model_gain = abs(v(moutp) - v(moutn))
let low = range_gain/2
let high = 2*range_gain
echo "gain at 1 MHz: transistors $&transistor_gain, model $&model_gain, range gain $&range_gain"
if (transistor_gain < low) | (transistor_gain > high) | (model_gain < low) | (model_gain > high)
  echo "error: gain at 1 MHz out of range, no noise written"
  quit 1
end

* SPECTRA
* Both sweeps run 50 points a decade from 100 Hz, so every decade from 1 kHz is a sample.
noise v(outp, outn) vsense dec 50 100 10meg
setplot noise1
wrdata transistor_spectrum.txt inoise_spectrum
noise v(moutp, moutn) vmsense dec 50 100 10meg
setplot noise3
wrdata model_spectrum.txt inoise_spectrum
.endc
.end
