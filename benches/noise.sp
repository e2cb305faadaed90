* VITSA input-referred noise at the shunt
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0
.param nominal_gain={10 + 22*gsel}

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

* CHANNEL, INPUT REFERRED AT A SOURCE IN THE RAIL-SIDE KELVIN LEAD
vsense inp inpdut dc 0 ac 1
vgain nominal 0 {nominal_gain}
xdut vdd 0 inpdut inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1

* SIGNAL GAIN CHECK
* A dead channel has no output noise and would read as quiet, so the gain from the shunt to
* the output at 1 MHz must be within a factor of two of the range's gain first.
op
let range_gain = v(nominal)
set range_gain = "$&range_gain"
ac lin 1 1meg 1meg
let signal_gain = abs(v(outp) - v(outn))
echo "gain at 1 MHz: $&signal_gain, range gain $range_gain"
if (signal_gain < $range_gain/2) | (signal_gain > 2*$range_gain)
  echo "error: gain at 1 MHz out of range, no noise figure written"
  quit 1
end

* Sweeps are 50 points a decade from 1 kHz, so 1 MHz is a sample and the total covers 1 kHz to 2 MHz.
noise v(outp, outn) vsense dec 50 1k 2meg
setplot noise1
let density = 1e9*inoise_spectrum[150]
let frequency_check = frequency[150]
echo "density taken at $&frequency_check Hz"
echo "density_nv = $&density"
setplot noise2
let total = 1e6*inoise_total
echo "total_uv = $&total"
.endc
.end
