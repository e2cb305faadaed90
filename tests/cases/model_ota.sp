* OTA stand-in for the model bench, two poles, a zero and an input noise of known density
.subckt vitsa_ota vdd vss inp inn outp outn cmfb nbias pbias obias gsel
.param twopi=6.283185307179586

* INPUT NOISE
* Two equal diodes on equal currents cancel at DC, and their shot and flicker noise is added
* to the input. The differential density is 2 (kT/q) sqrt(q/I), with its corner at kf/(2q).
inoisep vss noisep {noise_current}
inoisen vss noisen {noise_current}
dnoisep noisep vss noisy
dnoisen noisen vss noisy
.model noisy d kf={2*1.602176634e-19*noise_corner} af=1

* FIRST POLE
* The halves sit at 0.71 V, the benches' nodeset on d1p and d1n.
bfirstp firstp vss v = 0.71 + {a0}/2*(v(inp, inn) + v(noisep, noisen) + {offset})
bfirstn firstn vss v = 0.71 - {a0}/2*(v(inp, inn) + v(noisep, noisen) + {offset})
rfirstp firstp d1p 1k
rfirstn firstn d1n 1k
cfirstp d1p vss {1/(twopi*1k*fp1)}
cfirstn d1n vss {1/(twopi*1k*fp1)}

* SECOND POLE
esecond second vss d1p d1n 1
rsecond second d2 1k
csecond d2 vss {1/(twopi*1k*fp2)}

* ZERO
* The capacitor carries 1p times the slope of d2, so the output is d2 - tauz d(d2)/dt with
* tauz = 1/(2 pi fz), and fz is positive in the right half plane as in vitsa_ota_model.
ezero zdrive vss d2 vss 1
czero zdrive zsense 1p
vzero zsense vss 0
bzero differential vss v = v(d2) - i(vzero)/(twopi*1p*{fz})

* COMMON MODE AND OUTPUTS
* The differential sources float on the common-mode node, so the differential output
* resistance is zero.
bcommon common vss v = 0.6 - {cm_gain}*(v(cmfb) - 0.76)
eoutp outp common differential vss 0.5
eoutn common outn differential vss 0.5
.ends vitsa_ota
