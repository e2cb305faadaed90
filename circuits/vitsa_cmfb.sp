* VITSA common-mode sense and error amplifier
.subckt vitsa_cmfb vdd vss outp outn vocm nbias cmfb

* SENSE DIVIDER
* Each sense resistor is 14 straight segments in series, interleaved with the other's in the layout.
xrsp1 outp sp1 vss rppd w=0.5u l=27.5u                  ; 200 kOhm, light load on the outputs
xrsp2 sp1 sp2 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp3 sp2 sp3 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp4 sp3 sp4 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp5 sp4 sp5 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp6 sp5 sp6 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp7 sp6 sp7 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp8 sp7 sp8 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp9 sp8 sp9 vss rppd w=0.5u l=27.5u                   ; same segment
xrsp10 sp9 sp10 vss rppd w=0.5u l=27.5u                 ; same segment
xrsp11 sp10 sp11 vss rppd w=0.5u l=27.5u                ; same segment
xrsp12 sp11 sp12 vss rppd w=0.5u l=27.5u                ; same segment
xrsp13 sp12 sp13 vss rppd w=0.5u l=27.5u                ; same segment
xrsp14 sp13 cm vss rppd w=0.5u l=27.5u                  ; same segment
xrsn1 outn sn1 vss rppd w=0.5u l=27.5u                  ; matched to xrsp
xrsn2 sn1 sn2 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn3 sn2 sn3 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn4 sn3 sn4 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn5 sn4 sn5 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn6 sn5 sn6 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn7 sn6 sn7 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn8 sn7 sn8 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn9 sn8 sn9 vss rppd w=0.5u l=27.5u                   ; same segment
xrsn10 sn9 sn10 vss rppd w=0.5u l=27.5u                 ; same segment
xrsn11 sn10 sn11 vss rppd w=0.5u l=27.5u                ; same segment
xrsn12 sn11 sn12 vss rppd w=0.5u l=27.5u                ; same segment
xrsn13 sn12 sn13 vss rppd w=0.5u l=27.5u                ; same segment
xrsn14 sn13 cm vss rppd w=0.5u l=27.5u                  ; same segment
xcsp cm outp cap_cmim w=16.5u l=16.5u                   ; 0.41 pF, over five times the sense node, Metal5 plate on outp keeps its substrate load off cm
xcsn cm outn cap_cmim w=16.5u l=16.5u                   ; matched to xcsp

* ERROR AMPLIFIER
xmtail tail nbias vss vss sg13_lv_nmos w=24u l=1u ng=6  ; 6 nbias units, 60 uA, diode gm keeps the cmfb pole high
xmsense cmfb cm tail vss sg13_lv_nmos w=30u l=0.5u ng=6 ; weak inversion at 30 uA for the loop's DC gain
xmref ref vocm tail vss sg13_lv_nmos w=30u l=0.5u ng=6  ; matched to xmsense
xmdiode cmfb cmfb vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9 ; sense-side diode drives the OTA loads, short L keeps the cmfb pole high
xmdref ref ref vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9   ; reference-side diode, matched to xmdiode

.ends vitsa_cmfb
