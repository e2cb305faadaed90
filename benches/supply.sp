* VITSA supply level at the fold sources, for a resistive extraction
.include benches/fixture.sp
.include circuits/vitsa.sp

* SUPPLY, RAIL AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k

* CHANNEL
xdut vdd 0 inp inn vocm outp outn vitsa
xadc outp outn 0 adc_load

* OPERATING POINT GUESS
.include benches/channel_nodeset.sp

.control
set num_threads=1
listing > netlist.txt
op
print all > nodes.txt
.endc
.end
