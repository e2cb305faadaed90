Design notes
============

These notes keep each design failure that we met while sizing the channel, with its cause and its fix.
Every figure names the run and the netlist that made it, in these terms:

- A full run is ``signoff run signoff/vitsa.toml`` with the extracted core, that is vitsa_ota and vitsa_cmfb extracted from their layout and vitsa_bias and vitsa_fbnet schematic.
- A full run on the schematic is the same command before the core had its layout key, when every block was simulated from its schematic.
- The margins sweep is ``signoff sim signoff/vitsa.toml margins --at vrail=0.75,0.9`` at all five corners, on the schematic before the layout key.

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
The row saturation_margin stays open in signoff/pending.
Options not yet tried are a lower second-stage current, a cascode bias that follows VSG6 rather than the reference, and fold sources with a lower VDSsat on a bias unit of their own.
The output stage is changed for this row as Design review, P1, describes.

The start-up devices of vitsa_bias are left out of the check.
Its sense device runs in triode by design, and the pull-up and the start-up switch carry no current once the reference runs.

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

The sense resistors of vitsa_cmfb were one 385 um rppd each.
We split each into 14 straight segments of 27.5 um in series, drawn interleaved with the other's in an ABBA order with an end dummy at each side, and the schematic now holds the same 14 segments.
The kit's model gives 199.8 kOhm against 198.0 kOhm for the single resistor at tt.

Extraction and the rppd body
----------------------------

We first read the extraction of vitsa_cmfb as counting the rppd body capacitance twice, once as wiring and once in the kit's rppd subcircuit, which keeps its own body capacitance unless postsim is set.
That reading was wrong.
Magic gives each of the 30 rppd bodies a net of its own, tied to nothing but a 1e15 Ohm resistor to ground.
In the extracted netlist of the full run, 98.4 fF of the 164.5 fF of wiring has an end on these floating nets, 79.6 fF of it from the bodies to vss, and only 10.8 fF sits on the 26 inner nodes of the sense resistors.
The body capacitance that loads the resistors is therefore the kit model's, counted once, and the bodies pass on only a few femtofarads of coupling (3.0 fF to cm) in series with their capacitance to vss.
At tt the extracted core moves cm_pm from 62.2 to 61.6 degrees, the output step's settling by under 1 ns and the vocm step's settling in the cmloop bench from 183 to 203 ns, against the full run on the schematic before the layout key, all far from their limits.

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
     - -3.63 to +3.86 mV
     - -3.78 to +3.37 mV
   * - Offset, 3 sigma, rail at 0.75 V
     - -3.62 to +3.85 mV
     - -3.78 to +3.36 mV
   * - Least sample gain
     - 9.9648 (0.9 V, sample 10)
     - 9.9656 (0.9 V, sample 29)
   * - Worst common-mode error
     - 15.09 mV (0.9 V, sample 20)
     - 16.47 mV (0.9 V, sample 25)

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

The fitted model comes out 1.43 to 2.62 % narrower than the transistors (model_bandwidth in the full run).
The cause is probably that the model has no input capacitance, so the feedback factor that it sees at high frequency is slightly larger than the transistors'.
That cause has not been measured.
The difference is far inside the 15 % of the model_bandwidth row, and we left the model without it.
The second pole and the zero are fitted up to four times the closed-loop bandwidth, where the worst misfit is 0.01 degrees, so they are effective values.
The fitted zero lies in the right half plane at 270 to 400 MHz, above the second pole at 140 to 300 MHz.

Planted faults
--------------

Without its start-up device (the planted fault startup_drain_open), the reference still came up from the held zero state at tt in 18.5 us, within the startup row's 20 us, by leakage alone (``signoff sim signoff/vitsa.toml startup --corner tt`` on a patched copy, with the schematic reference).
At ss_cold it stayed at zero current, so the fault is caught there when the fault check reruns the row at every corner (startup reads 1000 us at ss_cold in the faults check of the full run).
A fault aimed at tt alone would have gone unseen.

With the Miller capacitor's plate floating (the layout fault miller_via_missing), the extracted channel has no DC solution.
The loop bench stopped at its operating-point check, but the transfer bench printed a gain of 4.39 V/V from ngspice's transient fallback at tt with the rail at 0.9 V, a figure of a wrong circuit.
The transfer, noise and psrr benches now have their run logs checked after each run (measure.runlog), as the other benches already had, and the same runs now fail as not trusted.
The layout fault stays in signoff/vitsa_core.toml, where LVS catches it, because signoff/vitsa.toml runs no LVS and a run that fails is no catch.
