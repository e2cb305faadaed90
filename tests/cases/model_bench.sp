* Differential drive of two vitsa_ota_model instances of known parameters

* DRIVE
* Both inputs swing about one common mode, so V(inp,inn) is V(diff) exactly.
vcommon common 0 dc {input_common}
vdiff diff 0 dc 0 ac 1
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
vvocm vocm 0 dc {vocm}

* MODELS
.model left_zero vitsa_ota_model a0={a0} fp1={fp1} fp2={fp2} fz={fz_left} vos={vos}
+ en={en} fcorner={fcorner} rout={rout}
.model right_zero vitsa_ota_model a0={a0} fp1={fp1} fp2={fp2_right} fz={fz_right} vos={vos}
+ en={en} fcorner={fcorner} rout={rout}

* AMPLIFIERS
* The right-zero instance drives a differential load, so its gain also reads rout back.
nleft inp inn outp outn vocm 0 left_zero
nright inp inn loadp loadn vocm 0 right_zero
rload loadp loadn {rload}

.control
set numdgt=12
op
print v(outp) v(outn) v(loadp) v(loadn)
ac dec 50 10 10g
wrdata ac.txt v(outp,outn) v(loadp,loadn)
noise v(outp,outn) vdiff dec 20 10 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
