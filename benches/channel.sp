* VITSA channel from power-up through the rail-current staircase
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
* Range B steps through 0.3 times range A's currents, -15 to 150 A, and its gain goes to the
* post in range.txt, so the staircase is judged against the gain of the range that was run.
.param gsel=0
.param current_scale={1 - 0.7*gsel}
.csparam range_select={gsel}
.csparam range_gain={10 + 22*gsel}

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
iload load 0 pwl(0 {-50*current_scale} 30u {-50*current_scale} 30.02u 0 33u 0
+ 33.02u {100*current_scale} 36u {100*current_scale} 36.02u {250*current_scale}
+ 39u {250*current_scale} 39.02u {400*current_scale} 42u {400*current_scale}
+ 42.02u {500*current_scale})

* CHANNEL
xdut vdd 0 inp inn vocm outp outn gsel vitsa
xadc outp outn 0 adc_load

.control
set num_threads=1

* RANGE CHECK
if (range_select <> 0) & (range_select <> 1)
  echo "error: gsel is $&range_select, a range needs 0 or 1, no staircase written"
  quit 1
end
echo "gain = $&range_gain" > range.txt

save v(outp) v(outn) v(rail) v(load) i(vsupply)
tran 10n 45u 0 20n uic
let vod = v(outp) - v(outn)
let vshunt = v(rail) - v(load)
let idd = -i(vsupply)
wrdata channel.txt vod vshunt
wrdata idd.txt idd
.endc
.end
