* VITSA differential PSRR at 100 kHz, input referred
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY, RAIL AND REFERENCE
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* CHANNEL, WITH A SIGNAL SOURCE IN THE RAIL-SIDE KELVIN LEAD
vsense inp inpdut dc 0 ac 0
xdut vdd 0 inpdut inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1
save v(outp) v(outn)

* SUPPLY TO OUTPUT, THEN SHUNT TO OUTPUT
ac lin 1 100k 100k
let supply_gain = abs(v(outp) - v(outn))
alter vsupply acmag = 0
alter vsense acmag = 1
ac lin 1 100k 100k
let signal_gain = abs(v(outp) - v(outn))
let psrr = 20*log10(signal_gain/ac1.supply_gain)
echo "psrr_db = $&psrr"
.endc
.end
