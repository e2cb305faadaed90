* VITSA two-stage Miller OTA, folded-cascode first stage
.subckt vitsa_ota vdd vss inp inn outp outn cmfb nbias pbias obias gsel

* INPUT PAIR AND TAIL
xm1p foldp inp tail vss sg13_lv_nmos w=72u l=0.4u ng=16   ; 150 uA at gm/Id near 18, short narrow fingers raise VGS for the drain room
xm1n foldn inn tail vss sg13_lv_nmos w=72u l=0.4u ng=16   ; matched to xm1p
xmtail tail nbias vss vss sg13_lv_nmos w=120u l=1u ng=30  ; 30 nbias units, 300 uA for range B's gain-bandwidth

* FOLD SOURCES
xm3p foldp pbias vdd vdd sg13_lv_pmos w=224u l=1u ng=32   ; 56 pbias units in 7 um fingers, 128 uA fixed part
xm3n foldn pbias vdd vdd sg13_lv_pmos w=224u l=1u ng=32   ; matched to xm3p
xm4p foldp cmfb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20   ; 2.2 x the cmfb diode, 67 uA controlled part
xm4n foldn cmfb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20   ; matched to xm4p

* CASCODES AND SINKS
xm5p d1p pcas foldp vdd sg13_lv_pmos w=192u l=0.5u ng=24  ; 40 uA in weak inversion
xm5n d1n pcas foldn vdd sg13_lv_pmos w=192u l=0.5u ng=24  ; matched to xm5p
xm9p d1p ncas sinkp vss sg13_lv_nmos w=128u l=2u ng=16    ; weak inversion, long for the first stage's gain
xm9n d1n ncas sinkn vss sg13_lv_nmos w=128u l=2u ng=16    ; matched to xm9p
xm8p sinkp nsink vss vss sg13_lv_nmos w=48u l=1u ng=12    ; four sink-bias units, 40 uA at a third of the nbias density
xm8n sinkn nsink vss vss sg13_lv_nmos w=48u l=1u ng=12    ; matched to xm8p

* CASCODE BIAS
xmcas pcas pcas vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1   ; 28 times the density of xm5p and no resistor, its extra VSG alone tracks VDSsat
xmcasn pcas nbias vss vss sg13_lv_nmos w=4u l=1u ng=1      ; one nbias unit, 10 uA
xmncasp ncas pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4   ; four pbias units, 10 uA
xmncas ncas ncas ncasbottom vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; short L, its higher threshold lifts the sinks' VDS when cold
xrncas ncasbottom vss vss rppd w=1u l=6.5u                ; about 1.7 kOhm, the part that grows with the bias current

* SINK BIAS
xmnsinkp nsink pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; four pbias units, 10 uA
xmnsink nsink nsink vss vss sg13_lv_nmos w=12u l=1u ng=3  ; sink-bias unit, low density for the sinks' VDSsat

* SECOND STAGE
xm7p outp d1p vss vss sg13_lv_nmos w=9.4u l=0.35u ng=2    ; driver, short L so its VGS clears the sink stack at ff_hot with VDSsat under 0.3 V
xm7n outn d1n vss vss sg13_lv_nmos w=9.4u l=0.35u ng=2    ; matched to xm7p
xm6p outp obias vdd vdd sg13_lv_pmos w=432u l=0.5u ng=54  ; 13.5 obias units, 130 uA source near moderate inversion for 0.85 V out
xm6n outn obias vdd vdd sg13_lv_pmos w=432u l=0.5u ng=54  ; matched to xm6p

* MILLER COMPENSATION
* Each Miller capacitor is split into a fixed part and a part whose top plate moves to the other
* side's nulling node in range B. There it subtracts from the differential Miller capacitance and
* still adds to the common-mode one, so the common-mode loop is the same in both ranges.
xrzp d1p zp vss rppd w=2u l=7u                            ; about 1/gm7, moves the zero to the left half plane
xrzn d1n zn vss rppd w=2u l=7u                            ; matched to xrzp
xccp zp outp cap_cmim w=39.68u l=53.7u                    ; 3.2 pF, with xcxp the 4 pF of range A
xccn zn outn cap_cmim w=39.68u l=53.7u                    ; matched to xccp
xcxp cxp outp cap_cmim w=9.92u l=53.7u                    ; 0.8 pF, 2.4 pF differential in range B
xcxn cxn outn cap_cmim w=9.92u l=53.7u                    ; matched to xcxp

* COMPENSATION SWITCHES
xswap cxp rangea zp vss sg13_lv_nmos w=16u l=0.13u ng=4  ; range A, 1.4 kOhm at ss_cold in series with the crossed part only
xswbp cxp rangeb zn vss sg13_lv_nmos w=16u l=0.13u ng=4  ; range B, crossed, same size so the plate sees the same load
xswan cxn rangea zn vss sg13_lv_nmos w=16u l=0.13u ng=4  ; matched to xswap
xswbn cxn rangeb zp vss sg13_lv_nmos w=16u l=0.13u ng=4  ; matched to xswbp

* RANGE SELECT
xinvan rangea gsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gsel sees one small gate
xinvap rangea gsel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the NMOS width for even edges
xinvbn rangeb rangea vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the two crossed switches
xinvbp rangeb rangea vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same ratio

.ends vitsa_ota
