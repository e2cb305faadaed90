Design notes
============

These notes keep each design failure that we met while sizing the channel, with its cause and its fix.
Every figure names the run and the netlist that made it, in these terms:

- A full run is ``signoff run signoff/vitsa.toml`` with the extracted core, that is vitsa_ota and vitsa_cmfb extracted from their layout and vitsa_bias and vitsa_fbnet schematic.
- A full run of the drawn channel is the same command once vitsa_bias and vitsa_fbnet had their layout keys too, with every block extracted (sections "Drawing the feedback network" and "Drawing the reference" onwards).
- A full run on the schematic is the same command before the core had its layout key, when every block was simulated from its schematic.
- The margins sweep is ``signoff sim signoff/vitsa.toml margins --at vrail=0.75,0.9`` at all five corners, on the schematic before the layout key.
- A schematic margins sweep is ``signoff sim signoff/vitsa.toml margins --schematic --at vrail=0.75,0.9`` at all five corners, with the core drawn but simulated from its schematic.

Low loop gain of the plain two-stage OTA
----------------------------------------

The planned two-stage OTA with PMOS loads gave only about 28 dB of loop gain at tt in the loop bench.
The cause is the intrinsic gain of the kit's lv NMOS, a gm/gds of only 20 to 45 at the lengths we can afford, far from the 69 dB of open-loop gain that the gain row needs.
We changed the first stage to a folded cascode, with PMOS fold sources split into a pbias part and a cmfb-controlled part, PMOS cascodes and cascoded NMOS sinks.
The loop gain is now 63 dB at tt (full run on the schematic, before the layout key) and 62.8 dB in the full run.

Cascode bias that did not follow the bias current
-------------------------------------------------

The first cascode bias legs set the fold sources' VSD with an I times R drop alone.
The beta multiplier's current moves by 0.73 to 1.72 times over the corners, so the drop was either too small at the slow corners or took the cascodes' headroom at ff_hot.
Each leg now uses a diode eight times the current density of its cascode, whose extra VSG follows VDSsat, plus a small rppd for a fixed part.

Common-mode loop probed at the wrong place
------------------------------------------

A probe on the cmfb net alone measured only part of the common-mode feedback.
The outputs also reach the input common mode through Rf, and through the tail's output conductance that path closes a second common-mode loop which the cmfb probe leaves intact.
The cmloop bench now breaks both OTA outputs in common mode, with a voltage and a current injection combined into the loop gain.

Output common-mode error from a weak error amplifier
----------------------------------------------------

With a small controlled share of the fold current the error amplifier had too little gain over the loads, and the mismatch samples moved the output common mode far from vocm.
We raised the controlled share to 67 uA per side, gave the error amplifier a 60 uA tail, and kept the Miller capacitors at 4 pF so that the common-mode loop still has its margin.
The worst sample now sits 17.95 mV from vocm (own row common_mode_mismatch, full run on the schematic, before the layout key), and 15.09 mV in the full run.

vocm step that follows by 0.95 only
-----------------------------------

The output common mode follows a 10 mV vocm step by 9.52 to 9.61 mV at the five corners (cmloop bench, full run on the schematic, and the same in the full run), although the common-mode loop gain is 77 dB at tt.
The loop holds the sense-side current of the error amplifier constant, so a step on vocm moves the tail node and the reference-side current instead.
The tail's output conductance then takes part of that current, and the tracking is (gm + gmb)/(gm + gmb + gds_tail) of the reference device.
At tt with the rail at 0.9 V the margins bench reads gm = 577 uS, gmb = 63 uS and gds_tail = 32.7 uS (``signoff sim signoff/vitsa.toml margins --corner tt`` on the schematic, before the layout key, devices_0.txt), which predicts 0.951 against 0.957 in the cmloop bench at the same corner.
The tail is not near the triode edge.
Its VDS - VDSsat is at least 103 mV at ss_cold and 133 mV at ff_hot over the three rail currents (margins sweep).
The tracking is set by the tail's intrinsic gain at L = 1 um, about 23, and no row depends on it, so we left the tail as it is.
A cascoded or longer tail would raise the tracking, which we have not simulated.
The cmloop bench holds the step to 10 mV within 6% and its settling to 1% of the step.

Run-log check that failed good operating points
-----------------------------------------------

The run-log check first treated ngspice's note on dynamic gmin stepping as a failed operating point.
ngspice prints that note on a successful .op as well, so the check failed converged runs.
The marker was removed, and the check still fails on the transient fallback and on a failed operating point.

Noise deck that printed the wrong plot
--------------------------------------

The noise deck printed its integrated noise before it switched to the noise2 plot, so it read a vector of the spectrum plot.
The print now follows ``setplot noise2``.

Noise deck that read a dead channel as quiet
--------------------------------------------

The deck's own tests ran the noise bench on a linear stand-in channel with zero gain, and it printed 0 nV/rtHz, which meets the noise rows.
ngspice refers the output noise to the input through the gain, and with no gain and no output noise the quotient came out as zero.
The noise bench now runs an .ac point at 1 MHz first and stops without a figure unless the gain from the shunt to the output lies between 5 and 20.

Margins deck that carried a value over
--------------------------------------

The margins bench is meant to read -1 V for a device name that does not resolve.
Its own tests showed this only for the first device of a list, because a failed ``let`` keeps the vector of the device before, so a missing device read -1 V minus another device's VDSsat.
The row failed either way, but the figure and its log line named a wrong VDSsat.
The deck then cleared the saturation vector before each device.
Since the core is drawn, the deck writes every transistor's operating point to a file instead, and measure.devices reads the margins from it after the run, so no vector is carried over.

Saturation margin at full scale
-------------------------------

The margins bench showed that the first cut lost saturation at full scale.
At fs_hot the second-stage PMOS xm6p and the NMOS cascode xm9p ended 85 mV below saturation at 500 A (margins sweep, -85 mV worst).
Both stacks of the first stage share the VSG6 window, and at 1.08 V with 0.85 V at the output xm6p has only 0.23 V, so it needs a VDSsat of at most 0.18 V.
We made three attempts.

#. Cascode bias resistors from 10 to 5.5 kOhm (fold sources) and to 4 kOhm (sinks), xm6 from 80 to 160 um.
   Worst -5.9 mV at fs_hot (xm6p at 500 A), with 17 mV at ff_hot (xm5n) and 23 mV at ss_cold (fold sources).
#. xm6 at 120 and at 200 um, and the fold-source resistor at 7 kOhm.
   The best of these was -6.5 mV at ff_hot (xm5n at 500 A) with xm6 at 200 um, because a wider xm6 lowers VSG6 at ff_hot too.
#. xm6 at 176 um, and the PMOS cascodes and their bias diode 1.5 times wider.
   Worst -1.2 mV at fs_hot (xm6p at 500 A), 13 mV at ss_cold (fold sources) and 27 mV at tt.

We kept the third attempt.
It also raised the worst gain from 9.950 to 9.980, cut the worst staircase error from 0.504 to 0.204% and raised the worst common-mode margin from 56.5 to 60.4 degrees (full runs on the schematic before and after).
The window is shut between ff_hot, where the fast PMOS gives the lowest VSG6, and the 1.08 V corners, where xm6 needs a low VDSsat.
The full run gives the same on the extracted core: -1.22 mV at fs_hot with the rail at 0.9 V and 500 A, 12.97 mV at ss_cold (fold source) and 27.40 mV at tt.
The extracted netlist renumbers the devices, so the margins check names the worst device xdut.xota.x21 with its nets (drain outp, gate xdut.xota.d1p, source vdd), one finger of xm6p with 0.2257 V across it against a VDSsat of 0.2269 V.
The row saturation_margin stayed open with this second stage, and the output stage was then changed as Design review, P1, describes (next section).

The start-up devices of vitsa_bias are left out of the check.
Its sense device runs in triode by design, and the pull-up and the start-up switch carry no current once the reference runs.

Output stage with an NMOS driver
--------------------------------

With the PMOS driver the saturation margin stayed at -1.2 mV after three attempts on the VSG6 window (section "Saturation margin at full scale").
We changed the second stage instead.
The NMOS xm7 is now the common-source driver with its gate on the first-stage output d1, and the PMOS xm6 is a 130 uA current source whose gate, obias, comes from a PMOS diode in vitsa_bias at a quarter of the pbias unit's density.
At fs_hot with the rail at 0.9 V the source now keeps 75.6 mV at 0.85 V out (schematic margins sweep), where the old driver had -1.2 mV.
The first-stage output now sits at the driver's VGS, so the PMOS cascodes gain headroom and the NMOS sinks and cascodes lose it.
Each attempt below is a schematic margins sweep.
The first two ran at the 0.9 V rail only, the third at both rail ends.

#. Driver 24 by 0.5 um, sinks on nbias, cascodes 32 by 0.5 um as before.
   Worst -80.3 mV at ff_hot (cascode xm9p at 500 A).
   d1 sat at only 0.36 V at fs_hot, under a sink stack that needs about 0.48 V there (VDSsat of 0.213 and 0.167 V plus 50 mV each), because the sinks run at the nbias unit's density.
#. Sinks on a sink bias of their own inside the OTA (xmnsinkp and xmnsink, at a third of the nbias density), cascodes 128 by 2 um, driver 12 by 0.5 um.
   Worst 27.8 mV at ss_cold (sink xm8p), with 50.4 mV at ff_hot.
   The cascode bias put the sinks' VDS too low when cold, because its resistor drop grows 2.4 times with the bias current from ss_cold to ff_hot, while the sinks' VDSsat grows only 1.5 times.
#. The cascode-bias diode xmncas at L = 0.5 um with a 1.7 kOhm resistor, whose higher threshold adds 30 to 40 mV when cold and less when hot, the driver at 9.4 by 0.35 um, and the fold-source resistor xrcas at 43 um.
   Worst 52.8 mV at ff_hot with the rail at 0.75 V (driver xm7n at 500 A), met at every corner and both rail ends.

We kept the third attempt.
Its window is narrow at ff_hot, where the driver's VDSsat at the low output (0.35 V) and the sink stack under d1 at the high output share about 105 mV of room.
The driver's intrinsic gain is only 9 to 12 there, so d1 of the high output sits about 50 mV under that of the low output.
The longer cascodes (128 by 2 um) raised the DC gain that the model bench fits at tt from 10,560 to 11,770 (``signoff sim signoff/vitsa.toml model --schematic --corner tt``), because the sinks' side of d1 had limited the first stage's output resistance, and the own row open_loop_gain_typical needs 11,000.

The full run gives the same worst margin on the extracted core, 52.78 mV at ff_hot with the rail at 0.75 V and 500 A, on a finger of xm7n that the margins check names xdut.xota.x27 (drain vss, gate xdut.xota.d1n, source outn, 0.3367 V across it against a VDSsat of 0.2839 V).
It fits a0 = 11,629 at tt with the rail at 0.9 V and 5,453 at worst (fs_hot, 0.9 V).
The second stage now carries 130 uA a side at tt instead of 260 uA, and the supply current at tt falls from 0.931 to 0.683 mA (full run).
The second pole that the model bench fits falls from 187 to 83 MHz at tt, and the worst cm_pm from 60.1 to 57.7 degrees (fs_hot, 0.75 V rail), still above 45.
The 432 um of source width on each output is the price of its low VDSsat, and the fitted second pole still stays 5.0 to 5.9 times above the common-mode loop's crossover at every corner (4.97 at fs_hot with the 0.75 V rail, full run), above the three times that the common-mode loop's budget asks.

Drawing the core
----------------

The two drawn cells met the following DRC rules and LVS mismatches on the way to a clean run of ``signoff run signoff/vitsa_core.toml --only drc,lvs,pex``.

- M2.d, M3.d and M4.d (minimum metal area) at single via stacks from the kit's via_stack PCell.
  A stack of one via leaves a 0.29 by 0.2 um pad on each middle level, under the 0.144 um² minimum.
  In vitsa_ota every middle level now gets a 0.4 by 0.4 um pad, and in vitsa_cmfb the sense resistors' ends use 2 by 2 stacks and the pair's gate bar a 0.7 by 0.3 um Metal2 patch.
- M1.b (Metal1 notch) at the diode loads of vitsa_cmfb.
  Each PMOS gate bar stopped at its outermost finger, so the drain strip nearest the centre line ended 0.11 um short of it.
  The gate bar now spans every drain strip that it collects.
- LVS of vitsa_cmfb found four PMOS against two, with floating nets.
  The same drain strip floated, so its finger came out as a device of its own, and the gate-bar fix cleared it.
- LVS of vitsa_ota found 12 NMOS against 11 and the tail net unmatched.
  The left fold trunk started at the height of the right-hand drain bus, which left the xm1p drains of the lower pair row unconnected.
  Both fold trunks now start below the xm1p drain bus.

The rework of both cells (Design review, D1 to D5) met these.

- pSD.b (pSD space) at 20 places in vitsa_ota, where the PMOS units of a split row stood 0.6 um apart and their pSD edges only 0.24 um, under 0.31 um.
  The units of a matched row now stand 0.7 um apart.
- M1.d (Metal1 area) at the one-finger gate bar of xmcasn, 0.26 by 0.26 um.
  Its bar is now drawn 0.4 um wider.
- LVS of vitsa_ota with xm9 two fingers wider, where xrncas was pushed past the end of its tie strip and its vss end floated.
  The xmncas and xrncas leg now sits beside xmnsink in the sink row, so the cascode row can grow.
- TM1.a (TopMetal1 width) at both cm taps of vitsa_cmfb, where the strap from each via ran 0.38 um past the inner edge of the capacitor's top plate.
  The taps now sit 13.5 um from the centre line, inside the plates.
- LVS of vitsa_cmfb with the bottom plates moved to outp and outn, until the schematic named cm first on both capacitors, since a MIM's top plate comes first.

The sense resistors of vitsa_cmfb were one 385 um rppd each.
We split each into 14 straight segments of 27.5 um in series, drawn interleaved with the other's in an ABBA order with an end dummy at each side, and the schematic now holds the same 14 segments.
The kit's model gives 199.8 kOhm against 198.0 kOhm for the single resistor at tt.

Extraction and the rppd body
----------------------------

We first read the extraction of vitsa_cmfb as counting the rppd body capacitance twice, once as wiring and once in the kit's rppd subcircuit, which keeps its own body capacitance unless postsim is set.
That reading was wrong.
Magic gives each of the 30 rppd bodies a net of its own, tied to nothing but a 1e15 Ohm resistor to ground.
In the first drawing, 98.4 fF of the 164.5 fF of wiring had an end on these floating nets (full run before the rework), and in the reworked cell 95.4 of 168.8 fF, 79.6 fF of it from the bodies to vss and 13.7 fF between neighbouring bodies (``signoff extract signoff/vitsa_core.toml vitsa_cmfb``).
The 26 inner nodes of the sense resistors carry 12.1 fF.
The body capacitance that loads the resistors is therefore the kit model's, counted once, and the bodies pass on only their coupling to the nets beside them (0.37 fF to cm since the rework, 3.0 fF before it) in series with their capacitance to vss.
At tt the first extracted core moved cm_pm from 62.2 to 61.6 degrees, the output step's settling by under 1 ns and the vocm step's settling in the cmloop bench from 183 to 203 ns, against the full run on the schematic before the layout key, all far from their limits.

Offset on the extracted core
----------------------------

With the core drawn, the offset row is judged on the extracted netlist, in which every finger of the input pair is a device of its own with its own mismatch draw.
The specification names a schematic mismatch run as the offset's source, so that run is recorded beside the row by ``make offset``, which runs

::

   signoff sim signoff/vitsa.toml transfer --schematic --samples 50 -j 2

and keeps its log, table and values in build/records/ (offset.log, offset.table.md, offset.values.csv).
The two runs give these figures, each over 50 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Full run, extracted core
     - ``make offset``, schematic
   * - Offset, 3 sigma, rail at 0.9 V
     - -3.49 to +3.29 mV
     - -3.62 to +3.75 mV
   * - Offset, 3 sigma, rail at 0.75 V
     - -3.50 to +3.28 mV
     - -3.61 to +3.74 mV
   * - Least sample gain
     - 9.9638 (0.9 V, sample 6)
     - 9.9657 (0.9 V, sample 42)
   * - Worst common-mode error
     - 18.23 mV (0.75 V, sample 48)
     - 14.27 mV (0.75 V, sample 40)

These figures are of the reworked core with the NMOS driver.
Before the rework the full run gave -3.63 to +3.86 mV and the schematic run -3.78 to +3.37 mV at the 0.9 V rail.
Both meet the limit of 6 mV on either side.
The schematic run takes under a minute on 2 cores.

Model bench
-----------

The OTA's input noise is fitted to an open-loop run of the OTA with its common-mode loop and bias (benches/model_noise.sp), in which inductors close a loop at DC only.
The first version fed each output back to the opposite input with a level shift, which also closed a unity common-mode loop through the OTA.
At tt the operating point was the running one, but at ss_cold, ss_hot, ff_hot and fs_hot it settled in a dead state with both outputs near 0 V, the inputs at 0.14 V and the pair off (``signoff sim signoff/vitsa.toml model --corner ss_cold``, extracted core), and neither nodesets, source stepping alone nor a supply ramp moved it.
The DC loop is now differential only, through two VCVS of gain 0.5 around a source at the channel's input common mode, so the inputs sit at (10 vrail + 0.6)/11 whatever the outputs do.
The model bench now runs at every corner.

The closed-loop bandwidth is taken against the first point of the sweep.
The check meant to refuse a sweep that starts already 3 dB down compared that point with itself, so it could never trip, and a single pole at 10 Hz swept from 100 Hz read 142 Hz (found by tests/test_modelbench.py).
The measurement now fails unless the gain changes by less than 0.1 dB between the first two points.

The fitted model comes out 1.54 to 2.83 % narrower than the transistors (model_bandwidth in the full run with the NMOS driver, 1.43 to 2.62 % with the PMOS driver).
The cause is probably that the model has no input capacitance, so the feedback factor that it sees at high frequency is slightly larger than the transistors'.
That cause has not been measured.
The difference is far inside the 15 % of the model_bandwidth row, and we left the model without it.
The second pole and the zero are fitted up to four times the closed-loop bandwidth, where the worst misfit is 0.03 degrees in the full run, so they are effective values.
With the NMOS driver the fitted zero lies in the right half plane at 336 to 884 MHz, above the second pole at 61 to 105 MHz (full run).

Planted faults
--------------

Without its start-up device (the planted fault startup_drain_open), the reference still came up from the held zero state at tt in 18.5 us, within the startup row's 20 us, by leakage alone (``signoff sim signoff/vitsa.toml startup --corner tt`` on a patched copy, with the schematic reference).
At ss_cold it stayed at zero current, so the fault is caught there when the fault check reruns the row at every corner (startup reads 1000 us at ss_cold in the faults check of the full run).
A fault aimed at tt alone would have gone unseen.

With the Miller capacitor's plate floating (the layout fault miller_via_missing), the extracted channel has no DC solution.
The loop bench stopped at its operating-point check, but the transfer bench printed a gain of 4.39 V/V from ngspice's transient fallback at tt with the rail at 0.9 V, a figure of a wrong circuit.
The transfer, noise and psrr benches now have their run logs checked after each run (measure.runlog), as the other benches already had, and the same runs now fail as not trusted.
The layout fault stays in signoff/vitsa_core.toml, where LVS catches it, because signoff/vitsa.toml runs no LVS and a run that fails is no catch.

The Miller capacitors at the ADC load's size (the planted fault miller_cap_as_load, 36.5 um a side or 2 pF in the schematic and in the layout script) double the fitted first pole from 5.43 to 10.74 kHz and the closed-loop bandwidth from 6.52 to 15.65 MHz at tt with the rail at 0.9 V (``signoff sim signoff/vitsa.toml model --corner tt --at vrail=0.9`` on a patched copy, extracted core).
The differential loop keeps 74.9 degrees at worst in a schematic run of the patched copy (``signoff sim signoff/vitsa.toml loop cmloop --schematic``), because the second pole is still far above its crossover, but the common-mode loop crosses over twice as high and keeps only 42.5 degrees at ff_hot with the rail at 0.75 V, so cm_pm catches it at five of the ten corner and rail pairs (faults check of the full run).

Supply feed with wire resistance
--------------------------------

vitsa_ota has vdd and vss pins on both sides, and its supply straps feed every tie strip from both ends.
``make rc-record`` extracts vitsa_ota with its wire resistance (Magic, parasitics "rc", in records/vitsa_rc.toml) and runs

::

   signoff sim records/vitsa_rc.toml transfer supply --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 --samples 0 -j 3

The transfer bench gives the systematic input offset, and the supply bench (the margins deck at 0 A, read by measure.supply) gives the mean supply level at the fold-source fingers of each half.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - Offset, uV
     - Drop to the fold sources, mV
     - Half against half, uV
   * - tt
     - 0.75 V
     - -0.3
     - 1.283 / 1.287
     - 3.89
   * - tt
     - 0.9 V
     - 1.8
     - 1.308 / 1.312
     - 4.15
   * - ss_cold
     - 0.75 V
     - -1.0
     - 0.907 / 0.909
     - 2.67
   * - ss_cold
     - 0.9 V
     - 0.7
     - 0.928 / 0.931
     - 2.90
   * - ff_hot
     - 0.75 V
     - 3.1
     - 2.244 / 2.251
     - 6.98
   * - ff_hot
     - 0.9 V
     - 6.6
     - 2.272 / 2.279
     - 7.28

The first drawing, fed from one side, gave 8 to 20 uV of offset and 14 to 32 uV between the halves at the same corners, so the reworked cell with its feed from both sides has cut them by three to four times.
Every figure is small against the 6 mV offset limit, and no row depends on it, so the record stays outside CI.

Input-pair headroom and gain-bandwidth for range B
--------------------------------------------------

Range B puts the OTA inputs 18 mV higher, and its feedback factor of 1/33 puts the loop's crossover about three times lower (Design review, B1, B3 and P5).
With range B selected, the input pair kept only 48.6 mV of drain margin at fs_hot with the rail at 0.9 V, and 21.2 mV at the crossing ff_low (34.2 mV in range A), while the fold sources xm3 kept 52.9 mV at ss_cold.
Range B's loop crossed over at 1.43 MHz at ss_cold, and the 200 mV step settled in 582 ns there with the rail at 0.75 V.
Both come from the first stage: the pair's room is what the fold sources leave under the fold node, and the crossover is gm1 over the Miller capacitors.

The window at fs_hot is wide enough for both devices.
The pair and the fold sources share VDD - VDSsat3 - (VICM - VGS1) - VDSsat1, about 152 mV at fs_hot with the rail at 0.9 V in range B, but the fold sources took 104 mV of it, twice what they kept at ss_cold.
Their VSD was the drop of the bias current across xrcas plus the extra VSG of the diode xmcas over the cascodes xm5.
The bias current grows 2.4 times from ss_cold to fs_hot (69 against 169 uA in each input device), so the resistor's drop grew from 89 to 160 mV and the diode's extra VSG from 94 to 142 mV, while the fold sources' VDSsat grew only from 130 to 198 mV.

Each attempt below was first run as the margins deck on the schematic, the deck that ``signoff sim signoff/vitsa.toml margins --schematic`` writes at ss_cold, fs_hot, ff_hot and tt (and ``signoff sim crossings/vitsa_crossings.toml margins --schematic`` at ff_low), rerun by ngspice with the variant's vitsa_ota in place of the committed one.
Pair figures are at the 0.9 V rail in range B unless the line says otherwise.
The gain-bandwidth attempts ran ``signoff sim signoff/vitsa.toml loop settle --schematic --corner ss_cold --at vrail=0.75 --at gsel=1``.

#. The P5 sizes alone: tail 27 nbias units (270 uA), pair 96 by 0.5 um, fold sources 192 um.
   The pair kept 48.6 mV at fs_hot and 21.1 mV at ff_low, the fold sources 53.1 mV at ss_cold: a pair and tail scaled together keep their VGS, so the headroom is unchanged.
#. The wide-swing cascode bias, a PMOS xmtri in place of xrcas with its gate on pcas, 2, 4 and 8 by 1 um, on the P5 sizes.
   It tracks well: at 8 um the fold sources keep 27.9 mV at ss_cold and 51.2 mV at fs_hot, a spread of 23 mV against 51 mV with xrcas, and the pair 99.4 mV at fs_hot.
   But xmtri works in triode by design, 99 to 201 mV below its own VDSsat, and the margins check counts every device but the start-up devices and the range switches, so saturation_margin would fail at each of the five corners that were run.
   Dropped; it would need the check to leave the device out by its terminal nets, as it leaves out the tap switches.
#. The cascode bias with no resistor, xmcas alone at a higher density with its source on vdd, 0.6, 1 and 2 um wide, on the P5 sizes.
   At 2 um the fold sources keep 42.2 mV at ss_cold and 72.5 mV at fs_hot (a spread of 30 mV), and the pair 78.9 mV at fs_hot and 60.5 mV at ff_low.
   The diode's extra VSG alone tracks the fold sources' VDSsat better than a resistor drop, but not by enough to give the pair 25 mV while the fold sources keep 53 mV at ss_cold.
#. A pair at a higher VGS, on the P5 tail and fold sources with xrcas.
   Over the pair's width and length the pair kept at fs_hot and ff_low, with gm1 at tt:

   .. list-table::
      :header-rows: 1

      * - Pair
        - fs_hot, mV
        - ff_low, mV
        - gm1 at tt, mS
      * - 96 by 0.5 um
        - 48.6
        - 21.1
        - 2.70
      * - 80 by 0.5 um
        - 59.0
        - 31.4
        - 2.54
      * - 64 by 0.5 um
        - 71.4
        - 43.5
        - 2.35
      * - 48 by 0.5 um
        - 86.5
        - 58.2
        - 2.12
      * - 64 by 0.4 um
        - 76.3
        - 47.8
        - 2.47
      * - 96 by 0.35 um
        - 57.5
        - 29.3
        - 2.89

   At 0.4 um the kit's higher threshold at short length raises VGS1 with little loss of gm1, so a short pair buys more drain room per mS of gm1 than a narrow one.
   The tail keeps 143.9 mV or more at ss_cold with the rail at 0.75 V even with the narrowest pair.
#. Attempts 3 and 4 together: pair 64 by 0.4 um, tail 27 units, xmcas 1.5, 1.7 and 1.9 um wide with no resistor.
   At 1.7 um the pair keeps 84.9 mV at fs_hot and 65.8 mV at ff_low (78.2 mV in range A), the fold sources 55.9 mV at ss_cold.
   Range B's loop crosses over at 1.72 MHz at ss_cold and settles in 485 ns, too close to 500 ns.
#. More gm1 on the same headroom: tail 29 units with the pair at 64 by 0.4 um gave 1.79 MHz and 465 ns; tail 30 units (300 uA) with the pair at 72 by 0.4 um, 16 fingers, gave 1.89 MHz and 439 ns, with the pair at 82.3 mV at fs_hot and 63.3 mV at ff_low.
   The finger width counts as well: the same pair in 12 fingers of 6 um keeps 76.4 and 57.5 mV, in 24 fingers of 3 um 89.2 and 69.8 mV, for 1 % of gm1.

We kept the sixth attempt with 16 fingers of 4.5 um, and fold sources of 224 um (32 fingers of 7 um) so that the controlled part xm4 keeps about the current it carried before (64 against 61 uA at tt): a 300 uA tail, a pair of 72 by 0.4 um, and the cascode bias as a 1.7 by 0.5 um diode on vdd with no resistor.
xm4, the sinks, the cascodes and the second stage are unchanged.
We did not simulate fold sources at a lower VDSsat: their gate is pbias, whose density vitsa_bias sets, and the output sources' obias at 0.5 um would take about 400 um a side at half the fold sources' output resistance, against a0 and the noise of a larger gm3.

The drawn core, extracted, gives these figures (``signoff sim signoff/vitsa.toml margins loop cmloop settle noise transfer --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 3``, ``model channel startup`` at the same corners and rails, ``transfer --corner tt --samples 50``, and ``signoff sim crossings/vitsa_crossings.toml margins --corner ff_low --at vrail=0.9 --at gsel=0,1 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - Pair margin at fs_hot, 0.9 V rail, range A / B
     - 61.6 / 48.6 mV
     - 95.0 / 82.3 mV
   * - Pair margin at ff_low, 0.9 V rail, range A / B
     - 34.2 / 21.2 mV
     - 75.9 / 63.3 mV
   * - Fold sources at ss_cold
     - 52.9 mV
     - 56.0 mV
   * - Worst saturation_margin, locked corners
     - 52.9 mV (xm3 at ss_cold, xm7n at ff_hot 0.75 V)
     - 53.1 mV (xm9p at ff_hot 0.75 V, 500 A)
   * - Range B crossover at ss_cold, 0.75 V rail
     - 1.43 MHz
     - 1.89 MHz
   * - Range B settling at ss_cold, 0.75 V rail
     - 582 ns
     - 439 ns
   * - loop_pm, worst
     - 81.9 deg (fs_hot, 0.75 V)
     - 79.5 deg (fs_hot, 0.75 V, range A)
   * - cm_pm, worst
     - 57.7 deg (fs_hot, 0.75 V)
     - 56.7 deg (fs_hot, 0.75 V)
   * - noise_density, worst
     - 15.30 nV/rtHz (ss_hot, 0.75 V, range A)
     - 14.36 nV/rtHz (ss_hot, 0.75 V, range A)
   * - noise_total, worst
     - 25.98 uVrms
     - 24.37 uVrms
   * - a0 at tt, 0.9 V / worst
     - 11,629 / 5,453
     - 13,582 / 6,210 (fs_hot, 0.9 V)
   * - Supply current at tt
     - 0.683 mA
     - 0.784 mA (0.9 V rail)
   * - Offset, 3 sigma, 50 samples at tt
     - -3.50 to +3.29 mV
     - -3.58 to +4.04 mV
   * - common_mode_mismatch
     - 18.23 mV
     - 21.85 mV (0.9 V, sample 25)

The "before" column holds the figures of the last full run before this change and of the review of the reworked core (Design review, B1), with noise, loop and cm margins of the core before this change rerun at ss_hot and fs_hot with the 0.75 V rail.
Range B's gain is 31.77 V/V at worst (fs_hot, 0.9 V) and its 100 mismatch samples at tt lie between 31.75 and 32.03 V/V.
core_loop_pm of ``signoff run signoff/vitsa_core.toml`` is 79.48 degrees at worst (fs_hot, 0.75 V).

Weighed against the noise rows, the levers come out as follows.
More tail current is the one lever that lowers the noise, since it raises gm1 against the fold sources' gm3: noise_density falls from 15.30 to 14.36 nV/rtHz at ss_hot.
A pair at a higher VGS costs gm1, and so noise and gain-bandwidth, unless it comes from a shorter length, which costs matching and flicker instead: the pair's area falls from 36 to 28.8 um², the offset's 3 sigma widens by up to 0.75 mV, and the model bench fits a flicker corner of 626 kHz at tt.
The cascode bias without a resistor costs no noise, because the cascodes' gates carry no signal.
Fold sources at a lower VDSsat would raise gm3 and with it the noise that the fold sources add.
The wide-swing bias with a triode device also costs no noise, but the margins check would count its device.

Two figures that the run shows are not new.
At the crossing ff_low the sink cascode xm9p keeps 48.5 mV with the rail at 0.9 V (49.3 mV before) and 44.7 mV with the rail at 0.75 V (45.0 mV before), now that the pair is no longer the least device there; the d1 window over the sink stack is unchanged.
The start-up bench, run with the rail at 0.9 V at ss_cold, which the startup row does not ask for, gives no figure on the extracted core, because ngspice finds no operating point for the held zero state; the committed core before this change does the same (``signoff sim signoff/vitsa.toml startup --corner ss_cold --at vrail=0.9``), and the schematic core starts there in 9.33 us.
The startup row itself, at each corner's own rail, is met (9.34 us at worst, fs_hot).

The full run (``signoff run signoff/vitsa.toml -j 3``) ends in SIGNOFF PASS with the figures above and catches its three planted faults; miller_cap_as_load still fails cm_pm at five of the ten corner and rail pairs (42.24 degrees at worst, ff_hot with the 0.75 V rail).
``signoff run signoff/vitsa_core.toml`` passes DRC, LVS, pex and its fault miller_via_missing, and stays open only for the 'tool:' row of core_loop_pm.
``make rc-record`` on the new drawing gives a systematic input offset within 3.7 uV and the two halves' fold-source supplies within 6.8 uV of each other at tt, ss_cold and ff_hot (6.6 and 7.3 uV before, section "Supply feed with wire resistance").

Tapped feedback network
-----------------------

Each side of vitsa_fbnet is one string of 33 rppd units of 4 by 10 um from its Kelvin input to the opposite output, tapped after the first and the third unit.
A PMOS switch of 32 by 0.13 um joins the selected tap to the OTA input, in an NWell on that side's Kelvin input, and two inverters on gsel drive the switch gates.
The switch size comes from a single device at ss_hot with 0.705 V on its source and its gate at 0 V, the lowest tap of range A: 884, 447 and 300 Ohm at 8, 16 and 24 um, so 32 um leaves room under the 300 Ohm budget.
The switches bench (own rows switch_on_resistance, switch_capacitance and switch_leakage) holds the three budgets in the network itself.
Four failures were met while it was brought into the channel.

String with a singular first iteration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 66-unit network in place, the loop bench at ss_hot with the rail at 0.9 V and sample 31 of the transfer mismatch run at tt stopped on "source stepping failed".
The first iteration of the operating point was singular at an inner node of a string (xfbnet.p20), gmin and source stepping both failed, and ngspice fell back to a transient operating point, which the run-log check refuses.
A nodeset on xp and xn at the expected 0.873 V cured the loop run, but 0.80 and 0.84 V moved the singular node elsewhere, so a nodeset would only hide the fault at one corner.
Every configuration now runs with ``rshunt=1e12`` in its ngspice options, which puts 1 TOhm from every node to ground.
That is 0.9 pA at the rail's level, a thousandth of the off-switch leakage budget, and the same runs then solve by dynamic gmin stepping (``signoff sim signoff/vitsa.toml loop --corner ss_hot --at vrail=0.9``, and ``transfer --corner tt --samples 50``, every sample within the gain rows).

Range gain read from an AC analysis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench checks the gain at 1 MHz against the range's own gain before it prints a figure.
Its first version read that gain from a DC source during the AC analysis, where a DC source is zero, so every run refused its point.
The bench now reads the range's gain from an operating point before the AC analysis, and refuses a gain outside half to twice that of the range.

Switches taken for inverters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The margins check leaves out the tap switches, found as devices with both ends on the OTA inputs and the taps, and the inverters, found by a gate on gsel or its complement.
A range B switch moved off its tap was therefore still left out, because its gate is on selb, so a switch wired to a wrong net could not be seen.
An inverter must now also drive gsel's complement or a switch gate, and the deck's tests move a switch off the taps in both ranges and expect it to be checked.

Power-up from a rail step
~~~~~~~~~~~~~~~~~~~~~~~~~

The power-up bench first started its transient with every node at 0 V.
That is a step of the rail into a network at rest, not a rail that is already up while the supply ramps, and the first point read about 0.4 mA out of each Kelvin input.
The bench now starts from the operating point with the supply at 0 V and the rail up, where the outputs rest at 0.2 to 0.3 V, and the string's own current out of each input is then 18 to 38 uA over the corners.
With the switch wells moved to vdd on a copy of the network, the same bench reads 122 uA at tt and 74 uA at ss_cold with the rail at 0.9 V, so the row powerup_input_current sees a well that forward-biases.
With the rail at 0.75 V the same copy reads only 27 uA, under the limit, with the taps 0.15 V lower. The row is judged at both rail ends, so the runs at 0.9 V catch such a well.

Drawing the feedback network
----------------------------

vitsa_fbnet is drawn as one row of 68 rppd units at a 4.6 um pitch under one SalBlock, pSD and EXTBlock cover, with a dummy at each end.
Side p takes the odd places from left to right and side n the even ones from right to left, so side n is the mirror image of side p and every link spans two places.
Each unit has a Metal1 stub and a two-cut via at each end, one to a near track 0.8 um beyond its contact strip and one to a far track 1.6 um beyond it, because a link on one side's track passes over the other side's links.
The tap switches and the inverters sit along the top edge, 4 um clear of the resistor bodies, and xp and xn leave that edge on Metal4 near the centre line.
``signoff run signoff/vitsa_fbnet.toml`` gives 9615 um² (320 by 30 um) and 561.6 fF of wiring, and ``make rules`` measures the farthest N+ at 5.40 um from a substrate tie.

Contacts on the 0.13 um gate bars
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing failed Cnt.g (contact within Activ or GatPoly) at 16 places (``signoff run signoff/vitsa_fbnet.toml --only drc,lvs,pex``).
The shared Transistor helper draws its poly bar only as wide as the gates, and a 0.16 um contact on a 0.13 um gate stands out of the poly at each end of a bar.
The script now widens the poly round the gate contacts of the switches and the inverters to 0.3 um.

Range B ratio on one side
~~~~~~~~~~~~~~~~~~~~~~~~~

The locked row fbnet_ratio reads side p alone, and the planted fault tap_copied_across moves a switch of side n, so a range B row on the same figure would never see it.
The bench also prints side n's ratio (ratio_n_vv) and the ratio of the side farther from the range's count ratio (ratio_worst_vv), and fbnet_ratio_b is judged on the latter.
In ``signoff run signoff/vitsa_fbnet.toml`` the fault reads 9.9987 V/V at worst in range B (ff_hot, 0.9 V rail), against 31.995 to 32.015 on the drawn network over the five corners (31.996 to 32.011 once the bench's pair fixture ran on the OTA's 300 uA tail instead of 1 mA).
The same patch now makes its slip in the layout script too, since the channel simulates the extracted network, and gain_b then reads 14.51 V/V at worst (fs_hot, 0.9 V rail) in ``signoff run signoff/vitsa.toml --only faults``.

Switch capacitance on the drawn network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the network's layout key set, switch_capacitance rose from 0.130 to 0.159 pF at worst (ff_hot, range A, 0.9 V rail) and from 0.127 to 0.157 pF at tt, still well under its limit of 0.3 pF (``signoff sim signoff/vitsa.toml switches --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0``, against the full run).
The extracted xp carries 22.1 fF of wiring (9.9 fF to vss, along its Metal4 run from the switches to the pin near the centre line, 4.0 fF to each of tp1 and tp3, and the rest to the gate lines and inp), and each tap carries 7.9 fF.
The on-resistance is unchanged at 214.8 Ohm at worst (ss_cold, range A, 0.75 V rail), and the leakage reads 0.064 nA at worst (fs_hot, range A, 0.9 V rail) against 0.075 nA on the schematic.

Channel figures on the drawn network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The faults check of ``signoff run signoff/vitsa.toml --only faults`` runs every row on the unpatched channel first, here with the extracted network, and all 30 rows are met.
The differential loop lost the most against the full run, from 79.5 to 77.87 degrees at worst for loop_pm (fs_hot, 0.75 V rail) and from 87.1 to 86.53 degrees for loop_pm_b (now at ff_hot, 0.75 V rail), and ``signoff run signoff/vitsa_core.toml`` gives core_loop_pm 77.87 degrees at worst against 79.48.
The extracted network is the only change between the two runs, and it adds about 30 fF to each OTA input (section above).
The DC figures hold, with gain at 9.976 and gain_b at 31.773 V/V at worst (fs_hot, 0.9 V rail), as on the schematic network.
Settling, the range switch and the mismatch rows moved little (settling 134.6 against 138 ns, settling_b 435.7 against 439 ns, range_switch 0.366 against 0.368 us, gain_mismatch 9.964 against 9.965 V/V and gain_b_mismatch 31.741 against 31.747 V/V).
``signoff run signoff/vitsa.toml`` with the network's layout key ends in SIGNOFF PASS with these figures, 30 of 30 rows met and its four planted faults caught.

Drawing the reference
---------------------

layout/vitsa_bias.py draws vitsa_bias in two rows about its centre line.
The NMOS row holds thirteen 4 by 8 um units, xm1 at the centre with xm6 and xm12 beside it, four units of xm2 on each side and a dummy at each end, and the nbias diode xm7 beyond the right-hand dummy.
The PMOS row holds the twelve fingers of xm3, xm4 and xm5 in the order ABCCBA ABCCBA with a dummy at each end, and xm8 and xm13 at its two ends in the same well.
xm9 stands on xm1 and shares its gate bar, xm11 sits beside it under the centre of the PMOS row, and the pull-up xm10 lies in the well above them.
xr1 lies along the bottom edge under the NMOS row's tie strip, outside every well, under its own SalBlock, pSD and EXTBlock cover.
nbias, pbias and obias leave at the top edge on Metal3, and vdd and vss have pins on both sides.
The schematic keeps every size, and xr1 keeps l=42u b=1, which is the PCell's length per leg as well.

The cell met these on the way to a clean ``signoff run signoff/vitsa_bias.toml --only drc,lvs``.

- NW.b1, NBL.c, NBL.d and LU.a at the first DRC, because the well's rectangle was passed in the wrong coordinate order.
  Only each PCell's own NWell was drawn, so every PMOS unit and tie strip stood in a well of its own.
- Metal2 off the 5 nm grid at the NMOS row's buses, where three bands over a 4 um finger come out 0.867 um wide.
  The band edges are now snapped to the grid.
- LVS refused the schematic's estimated wire loads cw1 to cw5 as ideal elements.
  They are gone, since the extraction now gives the wiring (209.9 fF).

Layout scripts started together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With three drawn blocks carrying planted faults, the faults check of ``signoff run signoff/vitsa.toml -j 8`` built two patched copies at once, and the build of startup_drain_open stopped in the kit's PCell library ("No such file or directory: '/tmp/pnpMPA_code_pre.py'"), which the check counts as no catch.
The library writes a preprocessed module to a fixed name in the temporary folder while it loads and removes it afterwards, so one script removed the other's file.
layout/drawing.py now loads the library in a temporary folder of its own for each script, and eight builds started together ran clean.

Start-up on the drawn reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up bench now finds its probes in the run's netlist (measure.startbench), because the extraction renumbers the devices.
Three failures were met while it was brought up.

- On the extracted reference the held run had no initial solution at tt ("Transient solution failed", then "doAnalyses: Too many iterations without convergence"), while the schematic reference solved.
  obias was the one node of the block left free in the held state.
  The held state now also sets obias to vdd, its zero-current level behind the PMOS diode xm13, and the held run solves at every corner.
  The same cures the run at ss_cold with the rail at 0.9 V, which the startup row does not ask for and which gave no figure before (section "Input-pair headroom and gain-bandwidth for range B"), and which now starts in 9.26 us (``signoff sim signoff/vitsa.toml startup --corner ss_cold --at vrail=0.9``).
  Note that the old deck then printed the ramp run's 9.15 us as ready_us, and the bench now checks the run log before it prints a figure.
- PSP reports ids positive in a piece whose drain and source are swapped, and gives the swap as sdint = -1.
  The first bench summed the two pieces of the stand-in's split reference with their orientation's sign and read 0 A (tests/test_startup_deck.py).
  Each piece now counts as its orientation's sign times sdint times ids.
- With the start-up device found by its drain on pgate, the planted fault startup_drain_open left the bench with no start-up device, so it stopped without a figure, which the fault check does not count as a catch.
  The bench still finds the start-up device only between pgate and vss, but without one it now times the reference alone, writes the missing device's current as 0 in the log and prints no injection_pct, so startup_off fails for want of a figure while startup is judged on how the reference starts.
  A missing reference branch still stops the bench without a figure.
- The reference-alone deck first read the stand-in's ramp-run injection as 7.97 % against 8 %, because its PMOS gate loads coupled the supply ramp into the stand-in's 1 nF hold on pbias, which sets the injection.
  The hold is now 100 nF, and both decks meet the same known answers.

The two start-up rows on the drawn reference give these figures (``signoff sim signoff/vitsa.toml startup --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0 -j 2`` and ``signoff run signoff/vitsa_bias.toml -j 2``).
On the schematic reference the startup row read 9.34 us at worst (fs_hot) and startup_off 0.080 % (ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - startup, channel
     - startup_off, channel
     - bias_startup, reference alone
   * - tt
     - 9.154 us
     - 0.0018 %
     - 9.128 us
   * - ss_cold
     - 9.247 us
     - 0.00008 %
     - 9.249 us
   * - ss_hot
     - 9.266 us
     - 0.0063 %
     - 9.283 us
   * - ff_hot
     - 9.098 us
     - 0.080 %
     - 9.101 us
   * - fs_hot
     - 9.341 us
     - 0.032 %
     - 9.301 us

With startup_drain_open planted, the extracted reference starts at tt only from the held zero state after 22.8 us, and at ss_cold it stays at zero current (1000 us), in both the channel (``signoff sim signoff/vitsa.toml startup --corner ss_cold,tt`` on a patched copy) and the reference alone (faults check of ``signoff run signoff/vitsa_bias.toml``).
The faults check of signoff/vitsa.toml, run on a copy of the configuration that plants this fault alone, catches it by startup at ss_cold and tt.

Every other row of signoff/vitsa.toml holds on the extracted reference in that check's clean run, except saturation_margin, which reads -422.49 mV at fs_hot with the 0.75 V rail.
The margins check still leaves out the start-up devices by their schematic names, so it now counts the sense device xm9, extracted as x19, which runs in triode by design.
With x19, x10 and x1 left out by hand on the same runs (measure.devices on the saved operating points), the worst device is again the OTA's sink cascode at 53.06 mV (ff_hot, range A, 0.75 V rail).
The margins check now leaves out every device on the reference's sense net, found by its terminal nets, and fails without the reference branch or the start-up device.
In the full run of the drawn channel saturation_margin reads 53.06 mV at worst, at the same device and point, and every row of signoff/vitsa.toml is met with its four planted faults caught.

Records on the drawn channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs outside CI were repeated once every block was drawn.
``make rc-record``, now with vitsa_bias and vitsa_fbnet extracted beside the resistive vitsa_ota, gives a systematic input offset within 3.71 uV (ss_cold, 0.75 V rail) and the two halves' fold-source supplies within 6.82 uV of each other (ff_hot, 0.9 V rail).
``make crossings`` moved the loop's phase margin by 1 to 2 degrees and the start-up times by under 0.05 us, and left every saturation margin within 0.1 mV (Crossing corners).
``make records`` gave noise densities within 0.01 nV/rtHz of the earlier records.
The calibration record changed sample by sample, because the fixed seeds now draw their mismatch over the extracted devices of the reference and the network, so each sample's offset is a new draw (Model records).

Rail ripple rejection
---------------------

The shunt sits in the rail, so the rail's ripple reaches both Kelvin inputs as a common mode.
The ripple bench puts 1 V of AC in the rail source, where it reaches the inputs through the shunt and the traces as the real ripple does, and then 1 V differentially from a source in each Kelvin lead.
The rejection is the differential gain over the common-mode gain at the differential output, at 10 kHz, 100 kHz and 1 MHz, and the row ripple_rejection takes the worst of the three (at least 60 dB at every one of 50 fixed-seed samples at tt, in both ranges and at both rail ends).

The nominal channel differs between its halves only by the shunt's 0.1 mOhm in the inn lead and the drawn capacitance, so its common-mode gain is small and rises 20 dB a decade.
The deck stops without a figure when that gain is zero or under 1e-10 of the differential gain, and when the differential gain is more than a factor of two from the range's, rather than print an infinite, NaN or made-up figure.

- The first deck printed the 10 kHz, 100 kHz and 1 MHz figures empty, while rejection_db came out right (``signoff sim signoff/vitsa.toml ripple --corner tt --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 3``).
  ngspice's echo does not expand an indexed vector such as ``$&rejection[0]``, and it reported the errors, so the run gave no figure.
  Each point is now copied into a vector of its own before it is printed.

The worst samples are flat over frequency, so their rejection is set by DC mismatch, and sample 43 is the worst of the row in every range and at both rail ends.
The figures below come from ``signoff sim signoff/vitsa.toml ripple --corner tt --at vrail=0.75,0.9 --at gsel=0,1 --samples 50 -j 3`` (worst of 50 samples) and the same command with ``--samples 0`` (nominal).

.. list-table::
   :header-rows: 1

   * - Range, rail
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - Nominal, worst of three
   * - A, 0.75 V
     - 65.23 dB
     - 65.23 dB
     - 65.18 dB
     - 105.16 dB
   * - A, 0.9 V
     - 66.61 dB
     - 66.61 dB
     - 66.56 dB
     - 105.13 dB
   * - B, 0.75 V
     - 66.47 dB
     - 66.47 dB
     - 66.40 dB
     - 114.28 dB
   * - B, 0.9 V
     - 68.11 dB
     - 68.11 dB
     - 68.09 dB
     - 114.18 dB

Each run takes about 1.4 s of ngspice on one thread, and the 200 runs of the row took 2 min 5 s at -j 3.

Range B in the model records
----------------------------

``make records`` now also runs range B's staircase and noise spectrum with gsel at 1, and the range switch at 100 A, each with the fitted model (Model records).
One failure was met on the way.

- The spectrum record stopped in range B before it wrote a spectrum (``signoff sim records/vitsa_records.toml spectrum --corner tt --at vrail=0.9 --at gsel=1``, before range B had a bench of its own).
  Its deck checks the gain from the shunt to the output at 1 MHz before the noise sweeps, so that a dead channel is not read as quiet, and that window was fixed at 5 to 20 V/V for range A.
  Range B's 29.86 V/V at 1 MHz fell outside it.
  The window is now half to twice the range's gain (10 + 22 gsel), as in the noise bench.
  Range B's record (``signoff sim records/vitsa_records.toml spectrum_b --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 --at gsel=1 -j 3``) then gives 8.907 nV/rtHz at 1 MHz on the transistors and 8.905 nV/rtHz on the model at tt with the 0.9 V rail.

Model bench in range B
----------------------

The model bench now fits and closes the model in the range of the run, and the row model_bandwidth_b holds range B's bandwidth within 15 %.

- The first range B run of the model bench printed range A's figures (``signoff sim signoff/vitsa.toml model --corner tt --at vrail=0.9 --at gsel=0,1 --samples 0 -j 2`` gave bw_transistor_mhz 9.374 with gsel at 0 and at 1).
  A command bench writes its decks itself, with signoff's header included after the title line, and each model deck's own ``.param gsel=0`` came after the header, so ngspice kept the deck's value.
  measure/spicerun.py now takes out of a deck every default that the header sets, so the row's gsel holds, and tests/test_spicerun.py runs a deck whose printed gain is 10 or 32 by gsel.
  The same run then gave 2.677 MHz on the transistors and -0.35 % on the model in range B.
- The open-loop noise run held the OTA inputs at range A's common mode, (10 vrail + 0.6)/11, in both ranges.
  It now takes (32 vrail + 0.6)/33 in range B, which is where range B's OTA works.

The full run (``signoff run signoff/vitsa.toml -j 5``) gives model_bandwidth_b from -0.47 % (fs_hot, 0.75 V) to -0.30 %, against -4.22 % to -2.56 % for range A.
Range B's closer fit is probably because range B's crossover near 2.7 MHz lies further below the OTA's second pole and the input capacitance that the model leaves out than range A's near 9 MHz. That cause has not been measured.
The planted fault model_pole_in_rad is caught in both ranges, at -87.38 % by model_bandwidth and at -85.01 % by model_bandwidth_b.

Range B's gain-bandwidth
------------------------

Range B's loop crossed over at 1.888 MHz at ss_cold, three times lower than range A's, because its feedback factor is 1/33, and settling_b read 435.66 ns there with the rail at 0.75 V (``signoff sim signoff/vitsa.toml loop settle --corner ss_cold,fs_hot --at vrail=0.75,0.9 --at gsel=1 --samples 0 -j 3`` on the extracted core before this change).
Our goal is settling_b at most 300 ns at every locked corner and both rail ends, with loop_pm and loop_pm_b at least 55 degrees, cm_pm and cm_pm_b at least 45 degrees, every other row held and at most 0.9 mA at tt.

We now split each Miller capacitor into a fixed part C0 of 3.2 pF and a part Cx of 0.8 pF.
Cx keeps its bottom plate on its own output, and its top plate is switched to its own side's nulling node in range A and to the other side's in range B.
For a differential signal the crossed part subtracts, so range B's differential Miller capacitance is C0 - Cx = 2.4 pF, and its crossover should rise by 4/2.4, about 1.7 times.
For a common-mode signal both outputs move together, so Cx still adds, and the common-mode loop's integrator is 4 pF in both ranges.
Range A is the 4 pF of before, with the switch's on-resistance in series with Cx alone.

.. list-table:: Compensation of vitsa_ota
   :header-rows: 1

   * - Device
     - Size
     - Job
   * - xccp, xccn
     - cap_cmim 39.68 by 53.7 um, 3.2 pF
     - fixed part, top plate on zp or zn
   * - xcxp, xcxn
     - cap_cmim 9.92 by 53.7 um, 0.8 pF
     - crossed part, top plate on cxp or cxn
   * - xswap, xswan
     - NMOS 16 by 0.13 um, 4 fingers
     - cxp to zp and cxn to zn, gate on rangea (high in range A)
   * - xswbp, xswbn
     - NMOS 16 by 0.13 um, 4 fingers
     - cxp to zn and cxn to zp, gate on rangeb (high in range B)
   * - xinvan, xinvap
     - NMOS 1 um, PMOS 2 um, 0.13 um
     - gsel to rangea, the only load on the new gsel port
   * - xinvbn, xinvbp
     - NMOS 1 um, PMOS 2 um, 0.13 um
     - rangea to rangeb

Weighing the two levers
~~~~~~~~~~~~~~~~~~~~~~~

Both levers were run on the schematic with the same command, ``signoff sim signoff/vitsa.toml loop cmloop settle --corner ss_cold,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 --schematic -j 3``, on the committed OTA and on each variant.
Each figure is the worst of both corners and both rail ends, and the supply current at tt comes from ``signoff sim signoff/vitsa.toml channel --corner tt --at vrail=0.9 --samples 0 --schematic`` (the committed OTA's 0.784 mA is the last full run's, extracted).

.. list-table::
   :header-rows: 1

   * - Variant
     - Range B crossover at ss_cold, 0.75 V
     - settling_b
     - settling
     - loop_pm, loop_pm_b
     - cm_pm, cm_pm_b
     - Supply at tt
   * - Committed OTA
     - 1.894 MHz
     - 439.3 ns
     - 140.2 ns
     - 80.4, 87.4 deg
     - 57.5, 57.5 deg
     - 0.784 mA
   * - 1, more gm1
     - 2.426 MHz
     - 340.7 ns
     - 105.4 ns
     - 77.0, 86.5 deg
     - 56.4, 56.6 deg
     - 0.888 mA
   * - 2, crossed Cx, 4 um switches
     - 2.911 MHz
     - 240.3 ns
     - 148.5 ns
     - 81.0, 81.2 deg
     - 58.5, 58.6 deg
     - not run
   * - 3, crossed Cx, 16 um switches
     - 2.941 MHz
     - 255.8 ns
     - 141.8 ns
     - 80.6, 81.8 deg
     - 57.7, 57.8 deg
     - not run

Every settling_b figure in the table is at ss_cold with the rail at 0.75 V, and every phase margin at fs_hot with the rail at 0.75 V except variant 2's loop_pm_b (ss_cold).

#. More gm1: the tail 40 nbias units (400 uA, 160 by 1 um), the pair 96 by 0.4 um with 16 fingers and the fold sources xm3 312 by 1 um with 48 fingers (78 pbias units, 178 uA), so that xm4 keeps its 67 uA.
   Range B crosses over 1.28 times higher and settles in 340.7 ns, short of 300 ns, while the supply grows by 104 uA to 0.888 mA at tt, under the 0.9 mA goal by 12 uA.
   The lever stops there, because gm1 grows a little slower than the tail (1.28 times for 1.33 times the current) and more tail would break the supply goal.
#. The crossed part with NMOS switches of 4 by 0.13 um.
   Range B crosses over 1.54 times higher at no current and settles in 240.3 ns.
   At ss_cold the switch reads 7.4 kOhm, which puts a corner near 24 MHz on Cx in range A.
   Each switch resistance is 1/gds of the on switch in the margins deck's operating point (``signoff sim signoff/vitsa.toml margins --corner ss_cold,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 --schematic -j 3``), here 134 uS with the nulling nodes at 0.50 V and the gate at 1.08 V.
   Range A then lost 8.4 ns of settling at ss_cold and gained 2.5 degrees of loop margin and 3.7 degrees of common-mode margin, so range A was no longer what it was.
#. The crossed part with switches of 16 by 0.13 um in four fingers.
   The switch reads 1.37 kOhm at ss_cold (gds 0.729 mS) and 278 Ohm at fs_hot with the 0.9 V rail in range B, and range A comes within 1.6 ns of settling and 0.9 degrees of margin of the committed OTA.
   Range B settles in 255.8 ns, 15 ns slower than with the narrow switches.
   The narrow switches' larger series resistance probably put a left-half-plane zero nearer range B's crossover, which was not measured.

We keep attempt 3.
Attempt 1 can not reach 300 ns inside the supply goal, and a combination would only spend current that the crossed part does not need.
Slewing does not enter, because the first stage can drive about 150 uA into the 2.4 pF (about 60 V/us) and the step asks at most about 2 V/us (100 mV a side with a 55 ns time constant).

Checks on the crossed part
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Nulling zero.
  Above its own corner, the fixed part carries v(d1)/Rz into its output and the crossed part -v(d1)/(Rz + Ron) in range B, so the feedforward stays under gm7 v(d1) and no right-half-plane zero appears.
  The crossed part's corner, 1/(2 pi (Rz + Ron) Cx), lies near 80 MHz at ss_cold with Rz taken as 1 kOhm, about 27 times above range B's crossover.
  The model bench fits range B's zero in the left half plane (fz from -103 to -245 MHz over the locked corners) and range A's in the right half plane above 450 MHz.
- Switch resistance.
  The nulling nodes sit at VGS7, 0.50 V at ss_cold, where an NMOS on a 1.08 V gate has its least drive.
  A transmission gate would add a PMOS with only the same 0.5 V of VSG, so the switches are NMOS alone and wide (a PMOS was not simulated).
- Parasitics.
  The capacitances of the extracted netlist (``signoff extract signoff/vitsa_core.toml vitsa_ota``) add up to 21.54 fF on zp against 21.59 fF on zn and 15.52 fF on cxp against 15.48 fF on cxn, switch junctions and plate wiring included, under 1 % of the Miller capacitance.
  The outputs carry 121.84 fF and 121.96 fF of wiring, the fold nodes 119.99 fF and 119.68 fF.
- gsel edge.
  Both sides switch together, so the charge of the switch channels (about 10 fC each, estimated from the gate area) lands as a common mode on the nulling nodes.
  On gsel low to high the range A switches open one inverter delay before the range B switches close, and on the other edge both pairs conduct for one inverter delay, which joins zp and zn for a few ns.
  range_switch reads 0.21 us at worst (ss_cold, 0.75 V), against 0.366 us before, because range B now settles faster.
- Saturation margin.
  The compensation switches have both diffusion ends on zp, zn, cxp or cxn, and the OTA's inverters are gated by gsel or rangea, so the margins bench now lists those nets in its ``--switch-nets`` and rangea in its ``--drive-nets``, and leaves the eight devices out as it leaves out the network's.
  tests/test_margins_deck.py places the switches and inverters of vitsa_ota in its stand-in and shows that the check leaves them out, and that a switch moved off the nulling nodes is counted and sets the least margin.

Drawing
~~~~~~~

The two halves stay mirrored about the centre line.
On each side the crossed part (9.92 um wide) stands nearest the centre line and the fixed part (39.68 um) outside it, both 53.7 um tall, with their bottom plates joined on Metal5.
The fixed part's top plate is still reached by the TopMetal1 strap from the nulling resistor, and the crossed part's by a TopMetal1 strap down to its switches.
The switches of each side sit under the crossed part, the crossed switch inner and the own switch outer, with their sources on the plate's Metal2 bus.
Each nulling node runs on Metal4 from its strap to its own switch and then crosses the centre line to the other side's crossed switch, zp on Metal4 and zn over a Metal5 bridge, so both sides' own and crossed lines are equal in length.
The two inverters stand on the centre line (gsel to rangea on the left, rangea to rangeb on the right, as in vitsa_fbnet), their PMOS in a tongue of the top NWell, and gsel enters on Metal3 at the left edge.
A ptap strip over the switches takes the inverters' sources and is fed from the vss tie strip under the load cascodes by a Metal4 strap on the centre line.
The switch row has no dummies, because a mismatch of the switches only moves a nulling resistor by a few percent.

``signoff run signoff/vitsa_core.toml --only drc,lvs,pex`` passes with vitsa_ota at 16551 um² (108 by 153 um) and 1008.0 fF of wiring.
The first run found the Metal3 switch lines drawn 0.3 um long (M3.d and seven unmatched gate nets in LVS), because the script joined the two sides' gate columns in each side's own coordinates.
``make rules`` measures LU.b at 12.10 um in vitsa_ota, as before, and no wide-line space under its limit.

Figures on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/vitsa.toml loop cmloop settle margins --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 3``, the same with ``noise model``, ``signoff sim signoff/vitsa.toml channel rangeswitch --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --samples 0 -j 3`` and ``signoff sim signoff/vitsa.toml transfer --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 3``, each with every block extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - settling_b
     - 500 ns (goal 300 ns)
     - 250.1 ns
     - ss_cold, 0.75 V
   * - settling
     - 500 ns
     - 136.5 ns
     - ss_cold, 0.75 V
   * - loop_pm_b
     - 55 deg
     - 80.2 deg
     - ff_hot, 0.75 V
   * - loop_pm
     - 55 deg
     - 78.0 deg
     - fs_hot, 0.75 V
   * - cm_pm_b
     - 45 deg
     - 57.1 deg
     - fs_hot, 0.75 V
   * - cm_pm
     - 45 deg
     - 57.0 deg
     - fs_hot, 0.75 V
   * - saturation_margin
     - 50 mV
     - 53.1 mV (range A), 54.4 mV (range B)
     - ff_hot, 0.75 V
   * - gain
     - 9.9 to 10.1 V/V
     - 9.976
     - fs_hot, 0.9 V
   * - gain_b
     - 31.68 to 32.32 V/V
     - 31.773
     - fs_hot, 0.9 V
   * - noise_density
     - 20 nV/rtHz
     - 14.36
     - ss_hot, 0.75 V
   * - noise_density_b
     - 20 nV/rtHz
     - 11.08
     - ss_hot, 0.75 V
   * - noise_total
     - 60 uVrms
     - 24.37
     - ss_hot, 0.75 V
   * - function
     - 1.5 %
     - 0.238 %
     - fs_hot, 0.9 V
   * - function_b
     - 1.5 %
     - 0.687 %
     - fs_hot, 0.9 V
   * - range_switch
     - 2 us
     - 0.21 us
     - ss_cold, 0.75 V
   * - supply_current at tt
     - 1.1 mA (goal 0.9 mA)
     - 0.784 mA (range A), 0.786 mA (range B)
     - tt, 0.9 V
   * - model_bandwidth
     - 15 %
     - -4.21 %
     - ff_hot, 0.9 V
   * - model_bandwidth_b
     - 15 %
     - -0.95 %
     - ff_hot, 0.75 V
   * - open_loop_gain_typical
     - 11,000
     - 13,580
     - tt, 0.9 V
   * - open_loop_gain
     - 4,000
     - 6,209
     - fs_hot, 0.9 V

Range B now crosses over at 2.92 MHz at ss_cold with the 0.75 V rail (1.888 MHz before) and 3.86 MHz at tt.
The model bench passes gsel to the OTA of its open-loop noise run, which now drives the OTA's port through 1 kOhm as the other decks do.

The mismatch rows come from ``signoff sim signoff/vitsa.toml transfer --corner tt --at vrail=0.75,0.9 --samples 50 -j 2`` on the extracted core.
common_mode_mismatch reads 19.30 mV at worst (sample 21, 0.75 V), gain_mismatch 9.965 V/V and gain_b_mismatch 31.756 V/V.
The offset reads -4.18 to +4.15 mV at 3 sigma, against -3.60 to +3.23 mV in the last full run.
The new devices carry no DC current in the signal path, and the cause of the change has not been traced.
``signoff sim signoff/vitsa.toml ripple --corner tt --at vrail=0.75,0.9 --at gsel=0,1 --samples 50 -j 3`` gives ripple_rejection 63.02 dB at worst (range A, 0.75 V, sample 12), against 65.18 dB in the last full run, and ``signoff sim signoff/vitsa.toml psrr --corner tt --at vrail=0.75,0.9 --samples 30 -j 3`` gives psrr_stretch 77.36 dB (0.9 V, sample 6).
Both moved with the offset and stay above their limits.
``signoff sim signoff/vitsa.toml startup powerup --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 3`` gives startup 9.34 us (fs_hot), startup_off 0.080 % (ff_hot) and powerup_input_current 37.88 uA (ff_hot, 0.9 V), the figures of the last full run.

Planted faults
~~~~~~~~~~~~~~

Both Miller faults now make their slip on the split capacitors.
miller_cap_as_load draws both parts at half their height (26.85 um) in the schematic and in the layout script, so each side carries 2 pF as before.
On a patched copy, ``signoff sim signoff/vitsa.toml cmloop --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --samples 0 -j 1`` gives cm_pm 42.41 degrees at ff_hot with the 0.75 V rail, under 45 at five of the ten corner and rail pairs, as before, and cm_pm_b 42.54 degrees.
miller_via_missing still leaves out the via stack from the nulling resistor to the fixed part's top plate.
On a patched copy, ``signoff run signoff/vitsa_core.toml --only lvs`` fails vitsa_ota with zp and zn unmatched, each cut off from its resistor.

The full run (``signoff run signoff/vitsa.toml -j 6``), made once the reference's wider mirror was in as well, ends in SIGNOFF PASS with spec 32 of 32 and faults 5 of 5.
It gives settling_b 250.2 ns, loop_pm_b 80.2 degrees, cm_pm_b 57.1 degrees and 0.783 mA at tt, the figures of the table above within 0.2 ns, 0.1 degree and 1 uA, and miller_cap_as_load fails cm_pm at 42.42 degrees.
``signoff run signoff/vitsa_core.toml`` ends in SIGNOFF PASS, its planted fault included.

Saturation margin at the crossing corners
-----------------------------------------

``make crossings`` left the own row saturation_margin short at ff_low, ff_wcs and ss_bcs (Crossing corners).
The check prints only the least device, so we read every device's margin from the per-device files of the margins bench (devices_-0.1.txt, devices_0.txt and devices_1.txt of each run) before changing anything.
The runs were ``signoff sim crossings/vitsa_crossings.toml margins --corner ff_low,ff_wcs,ss_bcs,sf_cold,fs_cold --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 2`` and ``signoff sim signoff/vitsa.toml margins --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 2``, on the extracted blocks as committed before this step.
More devices are short than the crossings record names.

.. list-table:: Devices under 50 mV before this step (worst of both ranges and rail ends)
   :header-rows: 1

   * - Corner
     - Device
     - Margin
   * - ff_wcs
     - sink cascode xm9p, full scale
     - 32.4 mV
   * - ff_wcs
     - sinks xm8p and xm8n
     - 44.1 mV
   * - ff_wcs
     - sink-bias diode xmnsink
     - 46.8 mV
   * - ff_low
     - sink cascode xm9p, full scale
     - 44.7 mV
   * - ss_bcs
     - xm2 of vitsa_bias
     - 36.2 mV
   * - ss_bcs
     - tail of the error amplifier in vitsa_cmfb (on nbias), full scale
     - 39.0 mV
   * - ss_bcs
     - load cascode xm5n, full scale
     - 43.4 mV

Every locked corner met the row, at 53.1 mV worst (xm9p at ff_hot, range A, 0.75 V rail, 500 A).

Sink cascode bias
~~~~~~~~~~~~~~~~~

The sink xm8 and the cascode xm9 share the first-stage output d1, which is the driver's VGS7.
Whatever ncas is, the two margins add up to d1 - VDSsat8 - VDSsat9, so the best that any ncas can give both is half of that.
The figures below are from the runs above, range A with the 0.75 V rail, at the fraction of full scale where d1 is least.

.. list-table:: The sink stack's window
   :header-rows: 1

   * - Corner
     - d1
     - VDSsat8
     - VDSsat9
     - xm8 / xm9
     - Best for both
   * - ff_hot
     - 442.6 mV
     - 171.6 mV
     - 162.8 mV
     - 54.3 / 53.1 mV
     - 54.1 mV
   * - fs_hot
     - 449.9 mV
     - 168.8 mV
     - 160.4 mV
     - 55.9 / 64.0 mV
     - 60.3 mV
   * - ff_low
     - 426.8 mV
     - 169.6 mV
     - 161.2 mV
     - 50.5 / 44.7 mV
     - 48.0 mV
   * - ff_wcs
     - 396.9 mV
     - 163.4 mV
     - 156.3 mV
     - 44.1 / 32.4 mV
     - 38.6 mV
   * - fs_cold
     - 407.7 mV
     - 114.8 mV
     - 109.3 mV
     - 52.5 / 130.8 mV
     - 91.8 mV

So no bias of the cascodes can give both devices 50 mV at ff_wcs or ff_low.
ncas already follows d1 closely: it sits 2.2 mV under d1 at ff_wcs, 2.9 mV under at ff_low and 7.7 mV under at ff_hot, and within 10 mV of it at every other corner.
The ideal split would lower ncas by 5.6 mV at ff_wcs and 2.5 mV at ff_low, and at ff_hot the window for ncas that keeps both devices at 50 mV is only 8 mV wide.
At fs_cold the sinks are the short side (52.5 mV), so the same ncas cannot simply move down everywhere.

We tried three replicas of the driver in place of xmncas and xrncas, each fed by one obias unit (32 by 0.5 um in four fingers, the density of xm6p, about 9.6 uA), on the schematic with ``signoff sim crossings/vitsa_crossings.toml margins --schematic --corner ff_hot,ff_low,ff_wcs,fs_cold,tt,fs_hot,ss_cold,ss_hot,sf_cold,ss_bcs --at vrail=0.75 --at gsel=0 --samples 0 -j 2``.
The second and third runs also carried the wider PMOS mirror of the reference (below), which leaves the OTA's stack as it was.

#. A diode of 0.7 by 0.35 um, xm7's density.
   ncas sat 43 to 58 mV above d1 at every corner, because the narrow device has the higher threshold, so xm9p fell to 9.4 mV at ff_hot, 1.6 mV at ff_low and -7.4 mV at ff_wcs.
#. A diode of 1.2 by 0.35 um, 0.58 of xm7's density.
   ncas fell 11 to 28 mV under d1 at the hot corners, and the sinks took the loss, 38.5 mV at ff_hot, 36.2 mV at ff_low and 32.1 mV at ff_wcs.
#. A diode of 1.0 by 0.35 um.
   xm9p kept 51.0 mV at ff_hot, 41.8 mV at ff_low and 28.6 mV at ff_wcs (xm8 48.5 mV there), each below the present bias.

Against d1, the replica's ncas stood 1.4 mV (first), 10.5 mV (second) and 7.4 mV (third) higher at ff_wcs than at ff_hot, where the present bias gives 5.5 mV and the ideal split about 0.
Only the narrow replica tracks better than the present bias, and it stands about 50 mV too high, which a diode can only lose by a lower density, and the lower density tracks worse.
We kept the present bias (xmncas with the rppd xrncas).
The rppd part stays, because no run showed that removing it helps at every corner.

A wider load-cascode diode xmcas (1.8 against 1.7 um) raised xm5n at ss_bcs from 43.4 to 49.0 mV with the 0.9 V rail, but took the fold sources at ss_cold, a locked corner, from 56.0 to 51.2 mV (the two margins runs above on the extracted blocks with xmcas at 1.8 um).
ss_bcs stays short through the error amplifier's tail in any case, so xmcas went back to 1.7 um.

Reference at ss_bcs
~~~~~~~~~~~~~~~~~~~

xm2's drain sits at pgate, VDD - VSG4, and its source at rsrc, the branch current times xr1.
At ss_bcs the low resistor raises the current to 15.7 uA and the slow PMOS needs 0.506 V of VSG4, so xm2 kept 36.2 mV.
The PMOS mirror fingers of xm3, xm4 and xm5 are now 12 by 2 um (48 um a device, four fingers), which lowers VSG4 by about 34 mV at ss_bcs.
The mirror ratios stay as they were.
The lower VSG4 also lowers xm4's drain against xm3's, so through the devices' output conductance xm3 copies a little more into xm1, and the reference current rose by 0.7 to 1.0 % at every corner (9.614 against 9.548 uA at tt), which took 0.4 mV from xm9p at ff_hot and 2.6 mV from xm5n at ss_bcs.
xr1 is now 42.2 um a leg (from 42 um), which brings the current back to 9.542 uA at tt (``signoff sim crossings/vitsa_crossings.toml margins --corner tt,ss_bcs --at vrail=0.75 --at gsel=0 --samples 0 -j 2``).
At ss_bcs it stays 0.2 % above its earlier value (15.70 against 15.67 uA), and the error amplifier's tail and xm5n there keep 0.3 to 0.6 mV less than before.
The PMOS row is 4 um taller, and the cell is now 132 by 36 um.

The faults check of ``signoff run signoff/vitsa_bias.toml -j 2`` still catches startup_drain_open, which applies unchanged, by bias_startup (1000 us at ss_cold), and the run ends in SIGNOFF PASS with bias_startup at 9.25 us worst.
On a patched copy, ``signoff sim signoff/vitsa.toml startup --corner ss_cold,tt --at vrail=0.75 --samples 0 -j 2`` gives 1000 us at ss_cold (the reference stays at zero current) and 27.45 us at tt, so startup still catches it in the channel.

Results
~~~~~~~

The figures below are from the extracted blocks as committed.
The two margins runs are the commands at the top of this section, the other rows come from ``signoff sim signoff/vitsa.toml loop cmloop model --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 2`` and ``signoff sim signoff/vitsa.toml startup --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --at vrail=0.75,0.9 --samples 0 -j 2``.

.. list-table:: Least saturation margin of each corner, both ranges and rail ends
   :header-rows: 1

   * - Corner
     - Margin
     - Device
   * - tt
     - 59.95 mV
     - sink xm8p, full scale
   * - ss_cold
     - 55.94 mV
     - fold source xm3n
   * - ss_hot
     - 67.37 mV
     - sink xm8p, full scale
   * - ff_hot
     - 53.09 mV
     - sink cascode xm9p, full scale
   * - fs_hot
     - 55.99 mV
     - sink xm8p, full scale
   * - ff_low
     - 44.77 mV
     - sink cascode xm9p, full scale
   * - ff_wcs
     - 32.37 mV
     - sink cascode xm9p, full scale
   * - ss_bcs
     - 38.75 mV
     - tail of the error amplifier in vitsa_cmfb, full scale
   * - sf_cold
     - 62.68 mV
     - fold source xm3n
   * - fs_cold
     - 52.45 mV
     - sink xm8p, full scale

The other rows hold as before.

- loop_pm 77.87 degrees worst (fs_hot, 0.75 V) and loop_pm_b 86.53 degrees (ff_hot, 0.75 V).
- cm_pm 56.69 degrees and cm_pm_b 56.80 degrees (fs_hot, 0.75 V).
- a0 13,584 at tt with the 0.9 V rail (13,835 in range B) and 6,202.5 worst (fs_hot, 0.9 V, 6,248.4 in range B), against 13,582 and 6,210 before.
- model_bandwidth -4.22 % worst (ff_hot, 0.9 V) and model_bandwidth_b -0.47 % (fs_hot, 0.75 V).
- startup 9.28 us worst (fs_hot, 0.75 V) and startup_off 0.081 % (ff_hot).

The rest of make crossings, the full run of signoff/vitsa.toml and mismatch samples were not run.
The misses at ff_low, ff_wcs and ss_bcs need a change outside the bias of the cascodes and the reference, for example sinks and cascodes at a lower VDSsat, a driver at a higher VGS, or a lower VDSsat for the error amplifier's tail and the load cascodes at ss_bcs.

Noise at the stretch limit
--------------------------

The stretch row noise_density_stretch (12 nV/rtHz at 1 MHz) is missed in range A at 14.36 nV/rtHz (ss_hot, 0.75 V rail), while range B meets it with 11.08 nV/rtHz.
To see where the noise comes from, the noise bench's deck at ss_hot and at tt (``signoff sim signoff/vitsa.toml noise --corner ss_hot --at vrail=0.75 --samples 0``, and the same at tt with both rail ends) was rerun by ngspice with its control block replaced by one noise point at 1 MHz and a summary of every device's contribution.
The contributions were summed in squares by block and divided by the gain from the shunt to the output (9.889 at ss_hot, 9.932 at tt).
Everything not listed is under 0.1 nV/rtHz.

.. list-table::
   :header-rows: 1

   * - Source, referred to the shunt
     - ss_hot, 0.75 V rail
     - tt, 0.9 V rail
   * - rppd units of the network
     - 10.10 nV/rtHz
     - 8.53 nV/rtHz
   * - OTA transistors
     - 9.24 nV/rtHz
     - 7.54 nV/rtHz
   * - selected tap switches, channel noise
     - 4.32 nV/rtHz
     - 2.79 nV/rtHz
   * - OTA rppd resistors
     - 0.10 nV/rtHz
     - 0.07 nV/rtHz
   * - total
     - 14.36 nV/rtHz
     - 11.73 nV/rtHz

The network alone sets a floor of 10.99 nV/rtHz at ss_hot, 0.9 nV/rtHz under the stretch limit.
The three units of Rin give 2 (4kT Rin)(1 + Rin/Rf), and the selected switches add more than the 3.3 nV/rtHz that their on-resistance at ss_cold suggested, because they are hot and slow at ss_hot.
The stretch row then leaves the OTA 4.8 nV/rtHz, against 9.24 today, that is 3.7 times less noise power.
The OTA's white noise falls with the first stage's transconductance, so it would need about 3.7 times today's gm1 with fold sources and sinks that add no more.
The pair runs near weak inversion, where gm1 grows at best in proportion to the tail current, so the tail would have to grow from 300 uA to about 1.1 mA, and the supply current at tt from 0.78 mA to about 1.6 mA against the 1.1 mA limit.

Lowering the network's floor instead was weighed and dropped (Design review, S1 and S3).
Units of half the resistance would lower the string's noise by a factor of 1.4, but each string's own current while vdd ramps under the rail would rise over powerup_input_current's 50 uA, and the lighter load would take the open-loop gain that gain_b rests on.
Switches of twice the width would halve their noise power (4.32 to about 3.05 nV/rtHz) and take switch_capacitance from 0.159 pF to about its 0.3 pF limit.
The floor would then be about 10.55 nV/rtHz, and the OTA would still need about 2.6 times today's gm1.

We keep the network and the OTA's current as they are, so noise_density_stretch stays listed as missed in signoff/pending with this analysis.
The row is a stretch row and gates nothing.
