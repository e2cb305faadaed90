* VITSA common-mode loop gain, broken at the OTA outputs
.include benches/fixture.sp
.include circuits/vitsa_bias.sp
.include circuits/vitsa_ota.sp
.include circuits/vitsa_cmfb.sp
.include circuits/vitsa_fbnet.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY, RAIL AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
iload load 0 0
vvocm vocmsource 0 dc 0.6 pulse(0.6 0.61 300n 2n 2n 10u 20u)
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* CHANNEL WITH COMMON-MODE PROBES AT THE OTA OUTPUTS
* Both common-mode paths start at the outputs: the sense divider into vitsa_cmfb, and the feedback
* network into the input pair, whose tail current follows its source. A break on the cmfb net alone
* would leave the second path closed inside the measured forward gain.
xbias vdd 0 nbias pbias obias vitsa_bias
xota vdd 0 xp xn otap otan cmfb nbias pbias obias gsel vitsa_ota
xcmfb vdd 0 outp outn vocm nbias cmfb vitsa_cmfb
xfbnet vdd 0 gsel inp inn xp xn outp outn vitsa_fbnet
xadc outp outn 0 adc_load
xwires outp outn xp xn cmfb nbias pbias obias gsel 0 vitsa_wires
vprobep outp otap dc 0 ac 1
vproben outn otan dc 0 ac 1
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* OPERATING POINT GUESS
.include benches/block_nodeset.sp

.control
set num_threads=1
save v(outp) v(outn) v(otap) v(otan) i(vprobep) i(vproben)

* OPERATING POINT CHECK
* The input pair's margin and current are read after the run from every transistor between
* the tail and the fold nodes, because an extracted OTA renumbers its devices.
op
let vcm = (v(outp) + v(outn))/2
echo "operating point: output common mode $&vcm V"
if abs(vcm - 0.6) > 0.05
  echo "operating point out of range, no loop gain written"
  quit 1
end
listing > netlist.txt
set altshow
show all : vds vdss ids > devices.txt

* VOLTAGE AND CURRENT INJECTION
ac dec 20 100 3g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 20 100 3g

* MIDDLEBROOK DOUBLE INJECTION
let tv = -(ac1.v(otap) + ac1.v(otan))/(ac1.v(outp) + ac1.v(outn))
let iy = (ac2.i(vprobep) + ac2.i(vproben))/2
let ti = iy/(1 - iy)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.txt loopgain

* VOCM STEP, 10 MV
* The probes carry no signal in the transient, so both loops are closed and the output
* common mode must follow vocm.
tran 1n 1.3u 0 2n
let vcm = (v(outp) + v(outn))/2
wrdata cmstep.txt vcm
.endc
.end
