* VITSA record, the fitted OTA model in the channel under a rail-current staircase
.include benches/fixture.sp
.include circuits/vitsa.sp
.include model/vitsa_model.sp
.include model_parameters.spice

* RANGE, A UNLESS A ROW SELECTS B
.param gsel=0

* SUPPLY FOR THE SWITCH DRIVE OF THE FEEDBACK NETWORK
vsupply supply 0 {vdd}
rsupply supply vdd 1

* RAIL WITH 20 MVPP RIPPLE AT 1 MHZ
vrail railsource 0 dc {vrail} sin({vrail} 10m 1meg)
rrail railsource rail 50u
xshunt rail load inp inn kelvin_shunt
vvocm vocmsource 0 0.6
rvocm vocmsource vocm 1k
vgsel gselsource 0 {gsel*vdd}
rgsel gselsource gsel 1k

* RAIL CURRENT, -50 TO 500 A IN 10 A STEPS OF 2 US, 20 NS EDGES
vmeter load meter 0
iload meter 0 pwl(0 -50
+ 2u -50 2.02u -40 4u -40 4.02u -30 6u -30 6.02u -20 8u -20 8.02u -10 10u -10 10.02u 0
+ 12u 0 12.02u 10 14u 10 14.02u 20 16u 20 16.02u 30 18u 30 18.02u 40 20u 40 20.02u 50
+ 22u 50 22.02u 60 24u 60 24.02u 70 26u 70 26.02u 80 28u 80 28.02u 90 30u 90 30.02u 100
+ 32u 100 32.02u 110 34u 110 34.02u 120 36u 120 36.02u 130 38u 130 38.02u 140
+ 40u 140 40.02u 150 42u 150 42.02u 160 44u 160 44.02u 170 46u 170 46.02u 180
+ 48u 180 48.02u 190 50u 190 50.02u 200 52u 200 52.02u 210 54u 210 54.02u 220
+ 56u 220 56.02u 230 58u 230 58.02u 240 60u 240 60.02u 250 62u 250 62.02u 260
+ 64u 260 64.02u 270 66u 270 66.02u 280 68u 280 68.02u 290 70u 290 70.02u 300
+ 72u 300 72.02u 310 74u 310 74.02u 320 76u 320 76.02u 330 78u 330 78.02u 340
+ 80u 340 80.02u 350 82u 350 82.02u 360 84u 360 84.02u 370 86u 370 86.02u 380
+ 88u 380 88.02u 390 90u 390 90.02u 400 92u 400 92.02u 410 94u 410 94.02u 420
+ 96u 420 96.02u 430 98u 430 98.02u 440 100u 440 100.02u 450 102u 450 102.02u 460
+ 104u 460 104.02u 470 106u 470 106.02u 480 108u 480 108.02u 490 110u 490 110.02u 500)

* CHANNEL WITH THE MODEL IN PLACE OF THE OTA
xdut vdd 0 inp inn vocm outp outn gsel vitsa_model
xadc outp outn 0 adc_load

.control
set num_threads=1
save v(outp) v(outn) v(rail) v(load) i(vmeter)
* The run starts from the operating point at -50 A, so the first step is settled from 0 s.
tran 10n 112u
let vod = v(outp) - v(outn)
let vshunt = v(rail) - v(load)
let current = i(vmeter)
wrdata staircase.txt vod vshunt current
.endc
.end
