* VITSA common-mode sense and error amplifier
.subckt vitsa_cmfb vdd vss outp outn vocm nbias cmfb

* SENSE DIVIDER
xrsp outp cm vss rppd w=0.5u l=385u                     ; 200 kOhm, light load on the outputs
xrsn outn cm vss rppd w=0.5u l=385u                     ; matched to xrsp
xcsp outp cm cap_cmim w=16.5u l=16.5u                   ; 0.41 pF, over five times the sense node
xcsn outn cm cap_cmim w=16.5u l=16.5u                       ; matched to xcsp

* ERROR AMPLIFIER
xmtail tail nbias vss vss sg13_lv_nmos w=24u l=1u ng=6  ; 6 nbias units, 60 uA, diode gm keeps the cmfb pole high
xmsense cmfb cm tail vss sg13_lv_nmos w=30u l=0.5u ng=6 ; weak inversion at 30 uA for the loop's DC gain
xmref ref vocm tail vss sg13_lv_nmos w=30u l=0.5u ng=6  ; matched to xmsense
xmdiode cmfb cmfb vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9 ; sense-side diode drives the OTA loads, short L keeps the cmfb pole high
xmdref ref ref vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9   ; reference-side diode, matched to xmdiode

.ends vitsa_cmfb
