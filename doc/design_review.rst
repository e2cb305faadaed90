Design review
=============

Every plan of VITSA, and every later change to its architecture, was given with the specification to reviewers who had no part in it.
They worked concrete cases through it at the worst corner and reported only the faults that they could show, each with its failing case.
We keep each finding here with its failing case, its severity, the fix or the reason for none, and the bench, row, test or run that covers it.
A row name refers to signoff/vitsa.limits.toml or, for the project's own rows, to signoff/vitsa.toml.
Where the covering part is not built yet, the row says so.

A "full run" is ``signoff run signoff/vitsa.toml``. Since the reference and the feedback network were drawn, every block in it is extracted from its layout. Figures quoted from earlier full runs had vitsa_ota and vitsa_cmfb extracted and vitsa_bias and vitsa_fbnet schematic, and the rows say which.
The figures below come from the full run of signoff 1.6c unless the row names another run.
The sections up to "Reworked core" quote the full run made before the Miller capacitors were split for range B, and the section "Steps beyond the specification" quotes the full run made after the split and the reference's wider mirror.

First review
------------

The first plan was reviewed before any transistor was sized, by three reviewers.
One looked for faults in ordinary operation, one at limits, errors and mode changes, and one against the budgets.
They worked by reading and arithmetic on the kit's model files and process specification, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The error amplifier's high-impedance output drove the load gates, a pole at 0.3 to 2.6 MHz, inside a loop that already held the Miller integrator. The common-mode loop crossed over near -180 degrees and would oscillate at every corner.
     - fatal
     - cmfb is the error amplifier's diode-connected PMOS, a low-impedance node, and controls only part of each fold load while pbias sets the rest. Each sense resistor is bypassed by 0.41 pF of cap_cmim.
     - cm_pm at every corner (56.71 degrees worst, fs_hot with the rail at 0.75 V, and cm_pm_b 56.84 degrees in range B), and the 10 mV vocm step in the cmloop bench, which must settle to 1% of the step.
   * - R2
     - With the error amplifier inside the OTA cell, no net of an extracted netlist is left at which to break the common-mode loop.
     - serious
     - vitsa_cmfb is a leaf cell of its own and the cmfb net is joined at the channel level. The cmloop bench breaks the loop at both OTA outputs in common mode, because a break at cmfb alone leaves the inner path through Rf and the input pair's tail closed (see the design notes). The loop bench injects with opposite signs at the OTA inputs.
     - The loop and cmloop benches on the extracted core at every corner (loop_pm 79.48 and cm_pm 56.71 degrees worst).
   * - R3
     - The loads' VSD equals VSG6, which falls to 0.23 V at ff_hot, so strong-inversion loads leave saturation and the gain collapses.
     - serious
     - The fold sources and cascodes run in moderate and weak inversion, and the cascode bias legs use density-ratio diodes with a small rppd so that the extra VSD follows VDSsat. The margins bench reads VDS - VDSsat of every device at -50, 0 and 500 A.
     - The own row saturation_margin and the gain row at ff_hot. With the PMOS driver saturation_margin stayed at -1.22 mV (fs_hot, 0.9 V rail, 500 A) after three recorded attempts. With the NMOS driver of P1 it is met at every corner in both ranges, 53.06 mV at worst (ff_hot, 0.75 V rail, 500 A, one finger of the sink cascode xm9p).
   * - R4
     - At fs, 105 C, 1.08 V and a 0.9 V rail the input pair's drain has no headroom left, and no CI corner was fs.
     - serious
     - fs_hot is a locked corner and every row runs there. The folded first stage takes the pair's drain away from VSG6. At fs_hot with a 0.9 V rail the pair keeps 65.6 mV of margin in the loop bench at 0 A, and at least 61.7 mV over the three rail currents in the schematic margins sweep. The fold sources' cascode bias sets this, against the fold sources' own margin at ss_cold (Design notes, section "Output stage with an NMOS driver").
     - Every row at fs_hot, and the input pair's margin that the loop and cmloop benches assert before they print.
   * - R5
     - Full scale and ripple widen the input common-mode range to 0.705 to 0.884 V, and the low output sinks 25 uA at full scale.
     - minor
     - Ranges and sink budget corrected in the plan.
     - The channel bench at 500 A with 20 mVpp of ripple, at both rail ends and every corner.
   * - R6
     - The ratio mismatch of 2 um by 15 um rppd units gives 0.67% of gain error at 3 sigma, and the gain rows were nominal only.
     - serious
     - Every unit is 4 um by 30 um, the gain is the DC slope from 0 to 50 mV, and every mismatch sample must hold its gain.
     - gain_mismatch over 50 fixed-seed samples (9.9638 worst, sample 6 with the rail at 0.9 V).
   * - R7
     - A reference stuck at zero is within 2% of its own final value, the ramp's displacement current can start a reference with no start-up device, and a threshold-sum start-up fails at ss_cold and stays on at ff_hot.
     - serious
     - The start-up senses a mirrored reference current against a weak pull-up. The startup bench compares with a .op current found with nodeset in the same run, and starts both from the ramp and from a held zero state at full supply.
     - startup and startup_off at every corner, and the planted fault startup_drain_open, which takes the start-up device out and is caught by startup at ss_cold (faults check).
   * - R8
     - A dead or railed output never leaves its band, so its settling time reads 0 ns.
     - serious
     - The settling measurement fails unless the step reaches 200 mV within 2%.
     - The settle bench, and the dead, railed, inverted, half and doubled steps in the settling measurement's tests.
   * - R9
     - A wrapped phase of +168.5 degrees reads as a 348.5 degree margin, ngspice falls back silently to a transient operating point, and a failed measure keeps its old value.
     - serious
     - The loop measurement works on the complex loop gain, accepts only a margin above 0 and at most 180 degrees, and rejects a loop whose low-frequency phase is wrong. The run log is searched for the transient fallback. The benches assert the reference current, the output common mode and the input pair's margin first.
     - The loop and cmloop benches, and the measurement's tests on two-pole loops of known margin and on a three-pole loop whose wrapped phase is +168.5 degrees.
   * - R10
     - About 220 runs at 60 s each would take most of the CPU time that the drawn core's checks need.
     - minor
     - Each class of run has a budget, and the gain and offset rows share the transfer bench.
     - The run time that CI prints. On the schematic no single ngspice run took more than 1.8 s. With the extracted core, which has a device per finger, the full run on 2 cores (``-j 2``) took 774 s for the rows and 120 s for the faults, and after the rework the full run on 7 cores (``-j 7``) took 314 s and 125 s. Read from the file times of its run folders, an .ac run took up to 14.9 s (loop at fs_hot), a mismatch sample up to 13.4 s (psrr) and a transient up to 28.8 s (cmloop with its vocm step at ss_cold), so the .ac and mismatch budgets are exceeded while the whole run stays within minutes. No gate enforces the class budgets run by run.
   * - R11
     - The nominal netlists have no mismatch, so the model's fitted offset is zero.
     - minor
     - The calibration record takes the offset of a named mismatch sample.
     - The model's calibration record (Model records, section "Calibration", from ``make records``): five named samples at tt, whose stored outputs of 0.5 to 7.4 mV leave a worst error of 0.008 to 0.248 % over the staircase (0.108 to 1.485 % before the stored output is subtracted).
   * - R12
     - Smaller slips in the rail-to-virtual-ground offset, the input pair's beta mismatch, the settling estimate and the noise of a constant-gm bias at ss_hot.
     - minor
     - Budgets corrected in the plan.
     - noise_density, noise_density_stretch and settling at ss_hot. The stretch row is missed at ss_hot (14.36 nV/rtHz with the rail at 0.75 V) and gates nothing.

Second review
-------------

The second review read the sized error amplifier of vitsa_cmfb.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In a five-transistor error amplifier tapped at its diode, the mirror drain feeds only the vocm-side NMOS, so the amplifier cannot pull its split past 20/20 uA. With the OTA tail a few percent low, the controlled loads cannot shed current and both outputs sink far below vocm, while the mismatch rows judge only gain and offset.
     - serious
     - Both PMOS loads of vitsa_cmfb are diode-connected, and cmfb is taken at the sense side.
     - The own row common_mode_mismatch, which holds the output common mode of every fixed-seed sample within 30 mV of vocm at zero and full-scale current (21.85 mV worst, sample 25 with the rail at 0.9 V).

Changes to the plan
-------------------

Two changes made while sizing went through the same kind of review, by working their cases at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plain two-stage OTA reaches only about 28 dB of loop gain, because the kit's lv NMOS has gm/gds of 20 to 45, far from the 69 dB of open-loop gain that the gain row needs.
     - serious
     - The first stage is a folded cascode with NMOS cascodes under the fold outputs. This adds the VSG6 window on both stacks, which R3 covers.
     - gain at every corner (9.9736 worst, fs_hot) and loop_pm (T0 of 60.8 dB at tt in the loop bench).
   * - C2
     - A common-mode probe at cmfb alone leaves a second common-mode path closed, from the outputs through Rf to the input common mode and the input pair's tail, so the measured margin belongs to neither loop.
     - serious
     - The cmloop bench breaks both OTA outputs in common mode and combines voltage and current injections.
     - cm_pm at every corner, and the vocm step in the cmloop bench, which runs with both loops closed.

Layout plan
-----------

The layout plan was given, with the specification, the tool notes and the first-cut netlists of vitsa_ota and vitsa_cmfb, to a reviewer who had no part in it.
It was read against the kit's PCells and rule decks and the sign-off tool's help and deck list, with no drawing or simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A substrate tie at one end of a long device row passes the kit deck's LU.b, which accepts any N+ region that touches the zone around a tie, while the far end of a 26-finger xm7 lies about 36 um away. The 34-finger fold source xm3 had NWell ties at its ends only, about 24 um from its middle, which the maximal deck reports as LU.a.
     - serious
     - Tie strips run along the long side of every device row in both cells: two ptap strips under and between the NMOS rows and an ntap strip along each PMOS row of vitsa_ota, one ptap and one ntap strip in vitsa_cmfb.
     - DRC of both cells with the maximal deck (zero errors), and the own rule script, which measures per point: the farthest N+ lies 12.10 um from a ptap in vitsa_ota and 6.10 um in vitsa_cmfb (``make rules``).
   * - L2
     - The loop benches' guards read the input pair by its schematic name, which an extracted netlist renumbers and splits into fingers, so loop_pm would fail at every corner. Reading a node voltage instead would let a pair in triode pass.
     - serious
     - The benches write ngspice's listing and every transistor's VDS, VDSsat and current after the operating point, and the own measurement measure.devices finds the pair as every transistor between the tail and the fold nodes. The margins bench reads every transistor the same way. A guard that finds no transistor fails.
     - loop_pm and cm_pm on the extracted core at every corner, tests/test_devices.py, and the deck tests in which the guard meets a pair moved to other nets.
   * - L3
     - Once the cells are extracted one at a time and their wire estimates dropped, the nets between blocks (cmfb, outp and outn, xp and xn, nbias and pbias) carry no wiring capacitance at all.
     - minor
     - These nets keep estimated loads in the subcircuit vitsa_wires of circuits/vitsa.sp, which the channel and both loop benches place.
     - circuits/vitsa.sp, and cm_pm on the extracted core.
   * - L4
     - The offset row is judged on the extracted units once the core is drawn, no longer on the schematic that the specification names.
     - minor
     - The offset figure is labelled with its source, and a schematic mismatch run is recorded beside it in the design notes.
     - The schematic run of ``make offset`` (``signoff sim signoff/vitsa.toml transfer --schematic --samples 50 -j 2``), recorded in Design notes, section "Offset on the extracted core": -3.91 to +4.11 mV against -3.58 to +4.04 mV on the extracted core.

Model and planted faults
------------------------

These findings were met while building the model bench and the planted faults, each in the run or test named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The OTA's open-loop noise run saturates on any offset, and a DC loop that also feeds back the common mode held a dead state with both outputs low at four of the five corners.
     - serious
     - A differential DC loop through inductors around a source at the channel's input common mode (see the design notes).
     - The model bench at every corner (model_bandwidth -2.83 % worst, ff_hot with the rail at 0.9 V), and the calibration record on mismatch samples.
   * - M2
     - The reference starts by leakage at tt within the startup row's 20 us without its start-up device, so a fault judged at tt alone is not caught.
     - minor
     - The fault check reruns the startup row at every corner, and the reference stays at zero at ss_cold.
     - The planted fault startup_drain_open (faults check), caught by startup at ss_cold.
   * - M3
     - signoff/vitsa.toml runs no LVS, and the transfer bench printed a gain from ngspice's transient fallback when the drawn core had no DC solution.
     - serious
     - The transfer, noise and psrr benches check their run logs. The layout fault stays in signoff/vitsa_core.toml, where LVS catches it.
     - The planted fault miller_via_missing (faults check of signoff/vitsa_core.toml), and tests/test_runlog.py.

Drawn core
----------

The drawn vitsa_ota and vitsa_cmfb were read as at a layout review: the layout scripts, the GDS, the extracted netlists (capacitance only) and the device listing of a full run, with one resistive extraction of vitsa_ota for D1.
In that first drawing the wiring capacitance of every matched net pair agreed within 0.3 fF and the input pair was a true common centroid.
No row sees these findings, because the extraction has no resistance and the mismatch samples are random.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - vdd and vss had one pin each, on the right, and the left half's fold sources and sinks seemed fed only along Metal1 tie strips of about 10.5 Ohm. A resistor model of the strips gave about 0.8 mV of input offset, but it left out the Metal3 straps' share of the current.
     - minor
     - vdd and vss pins on both sides of vitsa_ota, for the level above.
     - ``make rc-record``, the channel's transfer and supply benches with vitsa_ota extracted with its wire resistance (Magic, parasitics "rc"), recorded in Design notes, section "Supply feed with wire resistance". In the review's run of the first drawing it gave 8 to 20 uV of systematic input offset at ss_cold, tt and ff_hot, and 14 to 32 uV between the two halves' fold-source supplies. On the reworked cell with pins on both sides it gives at most 6.6 uV and 7.3 uV.
   * - D2
     - Only the input pair was common centroid. The fold sources xm3 and xm4 and the sinks xm8, whose gm weighs 0.55, 0.45 and 0.25 of the pair's, sat 36 to 65 um apart, one per half, so a threshold gradient of 1 uV/um gave 0.065 mV of offset and a 1 K difference across the cell about 0.6 mV.
     - serious
     - The fold sources and sinks are split into halves in ABBA order across the centre line with dummies at the row ends, as the pair is, and the cascodes and the second stage where the floorplan allows.
     - DRC and LVS of the reworked vitsa_ota in ``signoff run signoff/vitsa_core.toml``, where the fold sources, cascodes, sinks and output sources are split in ABBA order with dummies. The two-finger drivers xm7 are drawn whole, one a side, because their mismatch acts after the first stage's gain. No row measures a gradient, and the offset row covers only random mismatch.
   * - D3
     - Every port was a text label at an interior point with no pin shape, so the level above had to reach the first stage's high-impedance nodes on Metal4 and Metal5, wiring that no extraction holds. The input trunks ran 0.4 um beside the fold trunks (3.3 fF each) with no shield.
     - medium
     - Every port reaches the cell's edge on its metal with a pin shape and a label, and inp and inn enter side by side between vss tracks.
     - DRC and LVS of both cells in ``signoff run signoff/vitsa_core.toml``, with every port a pin within 0.45 um of its cell's edge, and the inputs' wiring capacitance in the extracted netlist of vitsa_ota (inp 15.75 against inn 15.70 fF in ``signoff extract signoff/vitsa_core.toml vitsa_ota``).
   * - D4
     - The bypass capacitors of vitsa_cmfb covered 14 stripes of xrsp and 12 of xrsn, and their bottom plates (Metal5) sat on cm, the 100 kOhm sense node. The design note that counted the rppd body capacitance twice was also wrong, because Magic's stripe capacitance lands on floating nets.
     - medium
     - Equal capacitor cover over both sense resistors, with the bottom plates on outp and outn, and the note corrected (Design notes, section "Extraction and the rppd body").
     - DRC and LVS of vitsa_cmfb in ``signoff run signoff/vitsa_core.toml``, where the capacitors sit beside the error amplifier and cover neither resistor, its extracted wiring on outp and outn (7.21 against 7.36 fF in ``signoff extract signoff/vitsa_core.toml vitsa_cmfb``), and cm_pm on the extracted core.
   * - D5
     - The pair's drain buses kept the same order in both rows, so the fold-to-tail coupling differed by 0.9 fF (7.04 against 6.13 fF), and the cascode bias generators sat one on each side (d1 to pcas 5.89 against 5.45 fF). Neither moves offset or common-mode rejection measurably.
     - minor
     - The drain-bus heights alternate between the pair rows, as the gate lines already did.
     - The wiring capacitance of the matched nets in the extracted netlist of vitsa_ota, where every split row's buses also swap heights between the halves: foldp 108.26 against foldn 108.07 fF, d1p 73.34 against d1n 73.36 fF, outp 117.20 against outn 117.45 fF (``signoff extract signoff/vitsa_core.toml vitsa_ota``).

Second range, output stage and whole channel drawn
--------------------------------------------------

The plan for the second gain range, the new output stage and the drawing of the reference and the feedback network was given, with the specification and the circuits as they stood, to a reviewer who had no part in it.
It was worked by reading and arithmetic on the kit's model files, with no simulation, for faults in ordinary operation, at limits and mode changes, and against the budgets.
P2, P4 and P5 belong to the second gain range and P3 to the drawing of the reference, and all of them are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A PMOS current source mirrored from pbias copies the pbias unit's density (0.60 uA per square, against 0.74 for the PMOS driver at a VDSsat of 0.227 V at fs_hot). Its VDSsat falls only to about 0.21 V, so at 0.85 V out and 1.08 V the margin stays near 15 to 20 mV, under 50.
     - serious
     - The NMOS xm7p and xm7n becomes the common-source driver on the first-stage output d1, and the PMOS xm6p and xm6n becomes a current source. Its gate is a new output of vitsa_bias, a PMOS diode at about a quarter of the pbias unit's density, for a VDSsat of about 0.14 to 0.15 V at fs_hot. The 0.5 to 1 pF of added drain capacitance on each output is budgeted against the second pole and the common-mode loop.
     - saturation_margin at every corner, both rail ends and full scale: 52.78 mV at worst (ff_hot, 0.75 V rail) when the stage landed, where the PMOS driver gave -1.22 mV, and 53.06 mV since the first stage was resized for range B. The output source keeps 75.6 mV at fs_hot with the rail at 0.9 V in the schematic margins sweep. The fitted second pole fell from 187 to 83 MHz at tt and cm_pm on the extracted core kept 57.73 degrees (56.71 degrees now). The sink stack under d1 also needed a sink bias of its own (Design notes, section "Output stage with an NMOS driver").
   * - P2
     - An on tap switch carries no current and an inverter's conducting device sits at VDS = 0, so every corner reads a margin of -0.2 to -0.4 V. While vdd ramps with the rail up, the switches' P+ junctions to an NWell on vdd are forward-biased by up to 0.87 V, and unit 1 (667 Ohm) lets about 0.3 mA a side into the substrate beside the input pair.
     - serious
     - The margin check leaves the switches and inverters out, found by their terminal nets, and fails if it finds none. Each side's switches sit in an NWell of their own, tied to that side's Kelvin input, which no tap exceeds by more than about 10 mV (50 mV in overload).
     - saturation_margin in both ranges, whose margins check leaves out 4 tap switches and 4 inverter devices by their terminal nets and fails when it finds none (tests of the margins deck move a switch off its taps and expect it to be checked). powerup_input_current at every corner, both rail ends and both ranges: 37.88 uA at worst (ff_hot, 0.9 V rail), the string's own current. A copy of the network with its wells on vdd reads 122 uA at tt with the rail at 0.9 V (Design notes, section "Power-up from a rail step").
   * - P3
     - The startup bench probes @n.xdut.xbias.xm1[ids] and the start-up device's current, and the margins check leaves out xm9 to xm11 by name. A drawn reference renumbers them, so startup, startup_off and saturation_margin would fail. The planted fault startup_drain_open patches only the schematic, while signoff would simulate the netlist extracted from the unchanged GDS, so the fault would go uncaught.
     - serious
     - The bench and the check find the reference branch and the start-up device by their terminal nets and fail when either is missing. Every circuit fault in a drawn block also draws its slip in the layout script (build = "make gds"), which holds from now on for any circuit fault in vitsa_ota or vitsa_cmfb.
     - startup and startup_off run as a command bench (measure.startbench) that finds the reference branch (an NMOS with drain and gate on ngate and its other end on vss) and the start-up device (gate on sense, between pgate and vss) in the run's netlist, pieces of either orientation summed. Without a reference branch it stops without a figure, and without a start-up device it times the reference alone and prints no injection_pct, so startup_off fails (tests/test_startbench.py, tests/test_startup_deck.py). The margins check leaves out every device on the sense net and fails without the reference branch or the start-up device (tests/test_devices.py, tests/test_margins_deck.py). startup_drain_open is drawn in layout/vitsa_bias.py as well, with build = "make gds", and the full run catches it on the extracted reference by startup (1000 us at ss_cold); tap_copied_across is drawn in layout/vitsa_fbnet.py the same way and caught by gain_b (14.51 V/V). On the drawn reference startup reads 9.34 us at worst (fs_hot), startup_off 0.080 % (ff_hot), bias_startup 9.30 us, and saturation_margin 53.06 mV as before.
   * - P4
     - Range B's gain error is -33/A0, three times range A's. At a 69 dB floor that alone is -1.19 % and gain_b fails, and with the A0 of the present fit the mismatch row keeps only about 0.1 % of room. The transfer sweep to 500 A also rails the outputs in range B, the settling step of 50 to 250 A is 640 mV, and the noise bench refuses a gain outside 5 to 20.
     - serious
     - A0 floors of 11,000 at tt and 4,000 at every corner, as own rows on the model bench's fitted a0. Each deck takes its stimulus and checks from the range (0 to 150 A, a 62.5 A step, a gain window around 32, the staircase to 150 A).
     - The own rows open_loop_gain_typical and open_loop_gain on the a0 of the model bench's fit. With the NMOS driver the full run fits a0 = 11,629 at tt with the rail at 0.9 V and 5,453 at worst (fs_hot, 0.9 V), where the PMOS driver gave 14,820 and 8,129. After the first stage was resized for range B the full run fits 13,582 at tt and 6,210 at worst. Every deck takes its stimulus and checks from gsel, and gain_b holds 31.773 V/V at worst (fs_hot, 0.9 V rail) and gain_b_mismatch 31.747 V/V (sample 13).
   * - P5
     - The plan gave range B 1 us where the specification's settling limit is 500 ns. At ss_cold range B's closed-loop bandwidth is about 1.53 MHz, and a 200 mV step takes about 0.57 us.
     - serious
     - settling_b stays at 500 ns. About 25 % more gain-bandwidth at the slow corners comes from gm1 (tail and pair about 35 % larger, about 1.0 mA at tt), not from Cc, which is the common-mode loop's integrator. If settling_b is still missed after three recorded attempts, it stays printed as unmet.
     - settling_b: 439 ns at worst (ss_cold, 0.75 V rail), where the first stage before the change gave 582 ns. The tail went from 200 to 300 uA with a pair of 72 by 0.4 um in 16 fingers, Cc stayed at 4 pF, range B's loop now crosses over at 1.89 MHz at ss_cold (1.43 MHz before), and the supply current at tt is 0.784 mA (Design notes, section "Input-pair headroom and gain-bandwidth for range B").

Reworked core
-------------

The landed channel with its reworked output stage and redrawn core was run in a clean clone and read as at a design review: the OTA's netlist, the margins of every device at every corner, the settling and staircase waveforms, and the pending list.
One probe run of the loop bench put the feedback network at range B's ratio around the extracted core, to work the second range's plan on the real circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Range B puts the OTA inputs 18 mV higher. The input pair kept 65.6 mV of drain margin at fs_hot with the rail at 0.9 V and the fold sources 53.0 mV at ss_cold, and the probe run at range B's ratio left the pair 50.0 mV at fs_hot, so the loop bench refused the point. At the crossing ff_low range A already left the pair 34.2 mV.
     - serious
     - The pair is shorter (72 by 0.4 um in 16 fingers), so its VGS is higher at little cost in gm1, and the cascode bias is a diode on vdd with no resistor, whose extra VSG alone follows the fold sources' VDSsat over the corners. Five other levers were tried and weighed against the noise rows (Design notes, section "Input-pair headroom and gain-bandwidth for range B"). The 50 mV check stays.
     - The loop and cmloop benches in range B at every corner (loop_pm_b, cm_pm_b) and saturation_margin in both ranges. The pair keeps 83.7 mV in range B and 98.9 mV in range A at fs_hot with the rail at 0.9 V (loop bench at 0 A), and the fold sources 56.0 mV at ss_cold. At ff_low the pair keeps 63.3 mV in range B (``make crossings``, Crossing corners).
   * - B2
     - The kit's back-end DRC deck, run as signoff runs it, reports nothing for two 1 um wide Metal2 lines 0.22 um apart over a 5 um run, and reports M2.e for a 1 um line beside a 0.2 um line at the same space, while the pending row kit_wide_line_check called that find unconfirmed. The kit's LU.b flags only an N+ region that does not touch the 20 um zone around a ptap, so a long row tied at one end passes however far its other end lies, and no pending row said so.
     - minor
     - kit_wide_line_check states the case as seen, and the 'tool:' row kit_latchup_check joins it. The own rule script stands in for both.
     - ``make rules`` on the drawn core (LU.b 12.10 um in vitsa_ota, every space beside a wide line met), printed by CI with signoff/pending.
   * - B3
     - The same probe run gave range B's loop a crossover of 1.43 MHz at ss_cold and a DC loop gain of 45.3 dB at fs_hot with the rail at 0.75 V, a loop-gain error of -0.54 %. This confirms P5 and the A0 floors of P4.
     - note
     - The gain-bandwidth of P5 and the A0 floors of P4.
     - loop_pm_b, settling_b, gain_b and the open-loop gain rows, as in P4 and P5.

Steps beyond the specification
------------------------------

The steps that go beyond the specification (range B's bandwidth, the crossings' margins, noise at the stretch limit, a power-down pin and the channel drawn as one cell) were given, with the specification and the built channel, to a reviewer who had no part in them.
It was worked by reading and arithmetic on the kit's model cards, with no simulation.
The ids below are that review's own, so this S1 is not the S1 of the second review above.
S4 and S5 belong to the power-down pin and the drawn channel, which are not built yet, and stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Units of half the resistance, planned to lower the network's noise floor, would halve each string to 11 kOhm, and the string's own current into an output resting near 0.14 to 0.24 V while vdd ramps under a 0.9 V rail would rise from 30 uA (tt) and 37.9 uA (ff_hot) to about 58 and 73 uA, over powerup_input_current's 50 uA.
     - serious
     - The units stay at 4 by 10 um. The stretch row stays listed as missed, with the noise split by block (Design notes, section "Noise at the stretch limit").
     - powerup_input_current (37.88 uA worst, ff_hot with the rail at 0.9 V), and the noise split of the noise bench's deck at ss_hot and tt, which puts the network's floor at 10.99 nV/rtHz against the stretch row's 12.
   * - S2
     - Removing the rppd part of the sink cascode's bias, the plan's remedy for the crossings, would shift ncas down at every corner, because that part is only 17 to 25 mV, and the cause of xm9p's 32.4 mV at ff_wcs is the low reference current that pulls d1 down.
     - serious
     - ncas from a replica of the driver was tried three times and kept none, because ncas already follows d1 within 2 to 8 mV at the ff corners, and the sink's and the cascode's margins add up to d1 less both VDSsat whatever ncas is (38.6 mV each at best at ff_wcs, 48.0 mV at ff_low). The present bias stays, rppd part included. xm2 of vitsa_bias now keeps 72.9 mV at ss_bcs (36.2 mV before), from a wider PMOS mirror (Design notes, section "Saturation margin at the crossing corners").
     - saturation_margin at the locked corners (53.09 mV worst, xm9p at ff_hot in range A with the rail at 0.75 V), and ``make crossings`` (Crossing corners). The misses left at ff_low, ff_wcs and ss_bcs stand in signoff/pending as crossings_saturation_margin.
   * - S3
     - With 11 kOhm strings beside the output stage's own 5 to 7 kOhm, the open-loop gain would fall to about 5,150 at fs_hot, and gain_b would read about -0.98 %, at its limit.
     - serious
     - The units stay (S1). A change that loads the outputs re-derives the open-loop gain floors.
     - open_loop_gain and open_loop_gain_typical (13,582 at tt, 6,202 worst at fs_hot with the rail at 0.9 V), gain_b (31.773 V/V worst, fs_hot with the rail at 0.9 V).
   * - S4
     - Once the channel has its layout key, signoff extracts it flat. The start-up bench's reader and probes, the margins check's nets inside the blocks and the held-zero-state .ic lines would find nothing, and a dropped .ic would start the held run from the operating point, so the row could not fail.
     - serious
     - Open. Each check is to find its devices and nets by terminal nets in the flat extraction, fail on a missing .ic or .nodeset node, and assert a reference current of about zero at the start of the held run, before the channel gets its layout key.
     - Not built yet (vitsa_channel in signoff/pending).
   * - S5
     - An inverter of en with its output low has its NMOS at VDS = 0, a margin of -VDSsat, so saturation_margin would fail at every corner once en's inverters exist.
     - serious
     - Open. en and its complement are to join the margins check's drive nets as gsel's do, while the power-down hold switches stay counted.
     - Not built yet (the power-down pin).
   * - minor
     - More tail current without larger fold sources would move 15 to 20 uA a side onto the controlled part xm4 and unbalance the error amplifier. In power-down, the start-up's pull-up xm10 would conduct through the switch that holds sense low, and the outputs would rest at the rail's level with a difference of -Vs. Wider tap switches would take switch_capacitance to its limit. A network of 8 by 10 um units in one row would be about 580 um long.
     - minor
     - Range B's bandwidth comes from the Miller capacitance crossed in range B, at no extra current, after a larger tail with fold sources grown with it reached only 340.7 ns (Design notes, section "Range B's gain-bandwidth"). The power-down points are open. The tap switches and the units keep their sizes.
     - settling_b (250.2 ns worst, ss_cold with the rail at 0.75 V), cm_pm_b (57.1 degrees worst), common_mode_mismatch (20.55 mV worst) and switch_capacitance (0.159 pF worst).
