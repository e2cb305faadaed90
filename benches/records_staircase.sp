* VITSA record, the fitted OTA model in the channel under a rail-current staircase
.include benches/fixture.sp
.include circuits/vitsa.sp
.include model/vitsa_model.sp
.include model_parameters.spice

* RANGE, A UNLESS A ROW SELECTS B
* Range B steps through 0.3 times range A's currents, which its gain of 32 takes to about the
* same output swing.
.param gsel=0
.param current_scale={1 - 0.7*gsel}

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

* RAIL CURRENT, -50 TO 500 A (RANGE A) OR -15 TO 150 A (RANGE B) IN 56 STEPS OF 2 US, 20 NS EDGES
vmeter load meter 0
iload meter 0 pwl(0 {-50*current_scale} 2u {-50*current_scale} 2.02u {-40*current_scale}
+ 4u {-40*current_scale} 4.02u {-30*current_scale} 6u {-30*current_scale} 6.02u {-20*current_scale}
+ 8u {-20*current_scale} 8.02u {-10*current_scale} 10u {-10*current_scale} 10.02u 0
+ 12u 0 12.02u {10*current_scale} 14u {10*current_scale} 14.02u {20*current_scale}
+ 16u {20*current_scale} 16.02u {30*current_scale} 18u {30*current_scale} 18.02u {40*current_scale}
+ 20u {40*current_scale} 20.02u {50*current_scale} 22u {50*current_scale} 22.02u {60*current_scale}
+ 24u {60*current_scale} 24.02u {70*current_scale} 26u {70*current_scale} 26.02u {80*current_scale}
+ 28u {80*current_scale} 28.02u {90*current_scale} 30u {90*current_scale} 30.02u {100*current_scale}
+ 32u {100*current_scale} 32.02u {110*current_scale} 34u {110*current_scale}
+ 34.02u {120*current_scale} 36u {120*current_scale} 36.02u {130*current_scale}
+ 38u {130*current_scale} 38.02u {140*current_scale} 40u {140*current_scale}
+ 40.02u {150*current_scale} 42u {150*current_scale} 42.02u {160*current_scale}
+ 44u {160*current_scale} 44.02u {170*current_scale} 46u {170*current_scale}
+ 46.02u {180*current_scale} 48u {180*current_scale} 48.02u {190*current_scale}
+ 50u {190*current_scale} 50.02u {200*current_scale} 52u {200*current_scale}
+ 52.02u {210*current_scale} 54u {210*current_scale} 54.02u {220*current_scale}
+ 56u {220*current_scale} 56.02u {230*current_scale} 58u {230*current_scale}
+ 58.02u {240*current_scale} 60u {240*current_scale} 60.02u {250*current_scale}
+ 62u {250*current_scale} 62.02u {260*current_scale} 64u {260*current_scale}
+ 64.02u {270*current_scale} 66u {270*current_scale} 66.02u {280*current_scale}
+ 68u {280*current_scale} 68.02u {290*current_scale} 70u {290*current_scale}
+ 70.02u {300*current_scale} 72u {300*current_scale} 72.02u {310*current_scale}
+ 74u {310*current_scale} 74.02u {320*current_scale} 76u {320*current_scale}
+ 76.02u {330*current_scale} 78u {330*current_scale} 78.02u {340*current_scale}
+ 80u {340*current_scale} 80.02u {350*current_scale} 82u {350*current_scale}
+ 82.02u {360*current_scale} 84u {360*current_scale} 84.02u {370*current_scale}
+ 86u {370*current_scale} 86.02u {380*current_scale} 88u {380*current_scale}
+ 88.02u {390*current_scale} 90u {390*current_scale} 90.02u {400*current_scale}
+ 92u {400*current_scale} 92.02u {410*current_scale} 94u {410*current_scale}
+ 94.02u {420*current_scale} 96u {420*current_scale} 96.02u {430*current_scale}
+ 98u {430*current_scale} 98.02u {440*current_scale} 100u {440*current_scale}
+ 100.02u {450*current_scale} 102u {450*current_scale} 102.02u {460*current_scale}
+ 104u {460*current_scale} 104.02u {470*current_scale} 106u {470*current_scale}
+ 106.02u {480*current_scale} 108u {480*current_scale} 108.02u {490*current_scale}
+ 110u {490*current_scale} 110.02u {500*current_scale})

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
