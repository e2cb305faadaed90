* VITSA feedback network alone, tap ratio of the selected range
.include benches/fixture.sp
.include circuits/vitsa_fbnet.sp

* RANGE, A UNLESS A ROW SELECTS B
* The rail carries 300 A in range A and 100 A in range B, and the outputs sit where a stage of
* the range's gain puts them, about 0.3 V apart around 0.6 V.
.param gsel=0
.param gain={10 + 22*gsel}
.param current={300 - 200*gsel}

* SUPPLY, RAIL AND RANGE PIN
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 {current}
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* OUTPUTS
voutp outpsource 0 {0.6 + gain*current*0.1m/2}
routp outpsource outp 100
voutn outnsource 0 {0.6 - gain*current*0.1m/2}
routn outnsource outn 100

* OTA INPUT PAIR
* The OTA's input devices load xp and xn with their gates, biased by the OTA's 300 uA tail.
xpairp foldp xp tail 0 sg13_lv_nmos w=72u l=0.4u ng=16
xpairn foldn xn tail 0 sg13_lv_nmos w=72u l=0.4u ng=16
itail tail 0 300u
rfoldp vdd foldp 1k
rfoldn vdd foldn 1k

* NETWORK
xdut vdd 0 gsel inp inn xp xn outp outn vitsa_fbnet

.control
set num_threads=1
op

* SIDE P, SIDE N, AND THE ONE FARTHER FROM THE RANGE'S COUNT RATIO
let ratio = (v(outn) - v(xp))/(v(xp) - v(inp))
let ratio_n = (v(outp) - v(xn))/(v(xn) - v(inn))
let count = 10 + 22*v(gselsource)/v(supply)
let worst = ratio
if abs(ratio_n - count) > abs(ratio - count)
  let worst = ratio_n
end
echo "ratio_vv = $&ratio"
echo "ratio_n_vv = $&ratio_n"
echo "ratio_worst_vv = $&worst"
echo "tail_v = $&v(tail)"
.endc
.end
