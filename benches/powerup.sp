* VITSA Kelvin input current while the supply ramps under a rail that is already up
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* RAIL AND REFERENCE
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 pwl(0 0 10u {gsel*vdd})
rgsel gselsource gsel 1k

* CHANNEL
xdut vdd 0 inp inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

.control
set num_threads=1

* RAMP FROM THE UNPOWERED STATE
* The run starts from the operating point with the supply at 0 V and the rail up, not with uic.
* Under uic every node of the strings starts at 0 V, which is a rail step rather than a rail
* already up, and the first point reads about 0.4 mA.
save @r.xshunt.rtracep[i] @r.xshunt.rtracen[i]
tran 10n 30u 0 20n
let kelvinp = @r.xshunt.rtracep[i]
let kelvinn = @r.xshunt.rtracen[i]
wrdata kelvin.txt kelvinp kelvinn
.endc
.end
