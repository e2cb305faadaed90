* VITSA tap switches of the feedback network, on-resistance, capacitance and leakage
.include benches/fixture.sp
.include circuits/vitsa_fbnet.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY, RAIL AND RANGE PIN
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrail railsource 0 {vrail}
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* OUTPUTS AT THE COMMON MODE
vout outsource 0 0.6
routp outsource outp 100
routn outsource outn 100

* OTA INPUT GATES
* Each input carries 200 fF, an estimate of the input pair's gate at tt. The deck subtracts
* it again by its value, so the figure holds only the switches and the taps.
cgatep xp 0 200f
cgaten xn 0 200f

* AC PROBES
* Each input is driven through 10 pF, which carries no DC and so leaves the taps at their level.
vprobep probep 0 dc 0 ac 0
cprobep probep xp 10p
vproben proben 0 dc 0 ac 0
cproben proben xn 10p

* NETWORK
xdut vdd 0 gsel inp inn xp xn outp outn vitsa_fbnet

.control
set num_threads=1
set altshow
listing > netlist.txt

* OPERATING POINT
* The switches are found after the run by their terminal nets, so every device's values are kept.
op
show all : vds ids gds ide ise > switches.txt

* ADMITTANCE OF EACH INPUT AT 1 MHZ
* The current into the network is the probe's less the gate load's.
alter @vprobep[acmag] = 1
ac lin 1 1meg 1meg
let blockp = -i(vprobep) - j(2*pi*frequency*@cgatep[capacitance]*v(xp))
wrdata inputp.txt v(xp) blockp
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 1
ac lin 1 1meg 1meg
let blockn = -i(vproben) - j(2*pi*frequency*@cgaten[capacitance]*v(xn))
wrdata inputn.txt v(xn) blockn
.endc
.end
