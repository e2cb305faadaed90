* VITSA model bench, OTA input noise with the loop opened above a millihertz
.include benches/fixture.sp
.include circuits/vitsa.sp

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0
.param gain={10 + 22*gsel}

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* OTA WITH ITS COMMON-MODE LOOP AND BIAS
xbias vdd 0 nbias pbias obias vitsa_bias
xota vdd 0 xp xn outp outn cmfb nbias pbias obias gsel vitsa_ota
xcmfb vdd 0 outp outn vocm nbias cmfb vitsa_cmfb
xwires outp outn xp xn cmfb nbias pbias obias gsel 0 vitsa_wires
xadc outp outn 0 adc_load

* DC FEEDBACK AND AC GROUND
* The inductors close a differential loop at DC only and hold the inputs at the channel's
* input common mode, so the OTA keeps its operating point with any offset. The common mode
* is not fed back, because that loop would also hold the dead state with both outputs low.
* Above a millihertz the inputs sit on the capacitors, and the input source drives them.
vicm middle 0 {(gain*vrail + 0.6)/(gain + 1)}
efbp fbp middle outn outp 0.5
efbn fbn middle outp outn 0.5
lfbp fbp xp 1meg
lfbn fbn xn 1meg
cacp xp drive 1
cacn xn 0 1
vin drive 0 dc 0 ac 1

* OPERATING POINT GUESS
.include benches/block_nodeset.sp

.control
set num_threads=1

op
let vcm = (v(outp) + v(outn))/2
echo "operating point: output common mode $&vcm V"
if abs(vcm - 0.6) > 0.05
  echo "error: output common mode out of range, no noise written"
  quit 1
end

noise v(outp, outn) vin dec 20 100 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
