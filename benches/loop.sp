* VITSA differential loop gain, broken at the OTA inputs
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
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* CHANNEL WITH THE PROBE AT THE OTA INPUTS
xbias vdd 0 nbias pbias obias vitsa_bias
xota vdd 0 xpo xno outp outn cmfb nbias pbias obias gsel vitsa_ota
xcmfb vdd 0 outp outn vocm nbias cmfb vitsa_cmfb
xfbnet vdd 0 gsel inp inn xp xn outp outn vitsa_fbnet
xadc outp outn 0 adc_load
xwires outp outn xp xn cmfb nbias pbias obias gsel 0 vitsa_wires
vprobep xpo xp dc 0 ac 0.5
vproben xno xn dc 0 ac -0.5
iprobep 0 xpo dc 0 ac 0
iproben 0 xno dc 0 ac 0

* OPERATING POINT GUESS
.include benches/block_nodeset.sp

.control
set num_threads=1
save v(outp) v(outn) v(xp) v(xn) v(xpo) v(xno) i(vprobep) i(vproben)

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
alter iprobep acmag = 0.5
alter iproben acmag = -0.5
ac dec 20 100 3g

* MIDDLEBROOK DOUBLE INJECTION
let tv = -(ac1.v(xp) - ac1.v(xn))/(ac1.v(xpo) - ac1.v(xno))
let iy = ac2.i(vprobep) - ac2.i(vproben)
let ti = iy/(1 - iy)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.txt loopgain
.endc
.end
