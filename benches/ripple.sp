* VITSA rejection of the rail's common-mode ripple
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0
.csparam range_gain={10 + 22*gsel}

* SUPPLY, RAIL AND REFERENCE
* The ripple is an AC source in the rail, so it reaches both Kelvin inputs through the shunt and
* its traces, as the real ripple does.
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 dc {vrail} ac 1
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* CHANNEL, WITH A DIFFERENTIAL SOURCE IN BOTH KELVIN LEADS
vdiffp inpdut inp dc 0 ac 0
vdiffn inndut inn dc 0 ac 0
xdut vdd 0 inpdut inndut vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1
save v(outp) v(outn)

* COMMON MODE, THEN DIFFERENTIAL, 1 V EACH
ac dec 1 10k 1meg
let common_gain = abs(v(outp) - v(outn))
alter vrail acmag = 0
alter vdiffp acmag = 0.5
alter vdiffn acmag = -0.5
ac dec 1 10k 1meg
let signal_gain = abs(v(outp) - v(outn))
echo "differential gain: $&signal_gain, range gain $&range_gain"
echo "common-mode gain: $&ac1.common_gain"

* GAIN AND COMMON-MODE CHECKS
* Each test is written so that a NaN fails it. A symmetric channel still turns some ripple into a
* differential output through the shunt's 0.1 mOhm and the drawn capacitance. A common-mode gain
* under 1e-10 of the differential gain (200 dB) is taken as unresolved, so the run stops there.
if (vecmin(signal_gain) > range_gain/2) & (vecmax(signal_gain) < 2*range_gain)
else
  echo "error: differential gain out of range, no rejection written"
  quit 1
end
if vecmin(ac1.common_gain) > 1e-10*vecmax(signal_gain)
else
  echo "error: common-mode gain zero or unresolved, no rejection written"
  quit 1
end

* REJECTION AT 10 KHZ, 100 KHZ AND 1 MHZ
let rejection = 20*log10(signal_gain/ac1.common_gain)
let rejection_10khz = rejection[0]
let rejection_100khz = rejection[1]
let rejection_1mhz = rejection[2]
let worst = vecmin(rejection)
echo "rejection_10khz_db = $&rejection_10khz"
echo "rejection_100khz_db = $&rejection_100khz"
echo "rejection_1mhz_db = $&rejection_1mhz"
echo "rejection_db = $&worst"
.endc
.end
