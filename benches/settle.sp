* VITSA 200 mV differential output step
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
* The step is 200 mV at the output in both ranges, 200 A at gain 10 and 62.5 A at gain 32.
.param gsel=0
.param step_to={250 - 137.5*gsel}

* SUPPLY, RAIL AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* RAIL CURRENT STEP FROM 50 A IN 20 NS
iload load 0 pwl(0 50 200n 50 220n {step_to})

* CHANNEL
xdut vdd 0 inp inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 1.5u 0 2n
let vod = v(outp) - v(outn)
wrdata settle.txt vod
.endc
.end
