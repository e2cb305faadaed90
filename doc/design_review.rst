Design review
=============

The plan of VITSA was reviewed before any transistor was sized, by hand analysis on the kit's model files with no simulation.
We keep each finding here with its failing case, its severity, what we did about it and the bench, row or test that covers it.
A row name refers to signoff/vitsa.limits.toml or, for the project's own rows, to signoff/vitsa.toml.
Where the covering part is not built yet, the item is listed in signoff/pending.

First review
------------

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
     - cm_pm at every corner (60.4 degrees worst), and the 10 mV vocm step in the cmloop bench, which must settle to 1% of the step.
   * - R2
     - With the error amplifier inside the OTA cell, no net of an extracted netlist is left at which to break the common-mode loop.
     - serious
     - vitsa_cmfb is a leaf cell of its own and the cmfb net is joined at the channel level. The cmloop bench breaks the loop at both OTA outputs in common mode, because a break at cmfb alone leaves the inner path through Rf and the input pair's tail closed (see the design notes). The loop bench injects with opposite signs at the OTA inputs.
     - The loop and cmloop benches on the extracted core at every corner (loop_pm 84.9 and cm_pm 60.1 degrees worst in the full run of signoff/vitsa.toml).
   * - R3
     - The loads' VSD equals VSG6, which falls to 0.23 V at ff_hot, so strong-inversion loads leave saturation and the gain collapses.
     - serious
     - The fold sources and cascodes run in moderate and weak inversion, and the cascode bias legs use density-ratio diodes with a small rppd so that the extra VSD follows VDSsat. The margins bench reads VDS - VDSsat of every device at -50, 0 and 500 A.
     - The own row saturation_margin and the gain row at ff_hot. saturation_margin is open at -1.2 mV (fs_hot, also with the extracted core) after three recorded attempts, and stands in signoff/pending.
   * - R4
     - At fs, 105 C, 1.08 V and a 0.9 V rail the input pair's drain has no headroom left, and no CI corner was fs.
     - serious
     - fs_hot is a locked corner and every row runs there. The folded first stage takes the pair's drain away from VSG6. In the margins bench at fs_hot with a 0.9 V rail the pair keeps at least 130 mV of margin.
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
     - gain_mismatch over 50 fixed-seed samples (9.967 worst).
   * - R7
     - A reference stuck at zero is within 2% of its own final value, the ramp's displacement current can start a reference with no start-up device, and a threshold-sum start-up fails at ss_cold and stays on at ff_hot.
     - serious
     - The start-up senses a mirrored reference current against a weak pull-up. The startup bench compares with a .op current found with nodeset in the same run, and starts both from the ramp and from a held zero state at full supply.
     - startup and startup_off at every corner. The planted fault that removes the start-up device is not built yet (faults in signoff/pending).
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
     - The run time that CI prints. On the schematic no single ngspice run took more than 1.8 s. With the extracted core, which has a device per finger, the full run of signoff/vitsa.toml on 8 cores took up to 22.7 s for an .ac run (loop at fs_hot), 21 s for a mismatch sample (psrr) and 36 s for a transient (cmloop with its vocm step at ss_cold), read from the file times of the run folders, so the .ac and mismatch budgets are exceeded while the whole run stays within minutes. No gate enforces the class budgets run by run.
   * - R11
     - The nominal netlists have no mismatch, so the model's fitted offset is zero.
     - minor
     - The calibration record takes the offset of a named mismatch sample.
     - The model's calibration record (Model records, section "Calibration", from ``make records``): five named samples at tt, whose stored outputs of 1.2 to 21.5 mV leave a worst error of 0.011 to 0.234 % over the staircase.
   * - R12
     - Smaller slips in the rail-to-virtual-ground offset, the input pair's beta mismatch, the settling estimate and the noise of a constant-gm bias at ss_hot.
     - minor
     - Budgets corrected in the plan.
     - noise_density, noise_density_stretch and settling at ss_hot. The stretch row is missed at ss_hot (14.61 nV/rtHz) and gates nothing.

Second review
-------------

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
     - The own row common_mode_mismatch, which holds the output common mode of every fixed-seed sample within 30 mV of vocm at zero and full-scale current (17.95 mV worst).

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
     - gain at every corner (9.980 worst) and loop_pm (T0 of 63 dB at tt in the loop bench).
   * - C2
     - A common-mode probe at cmfb alone leaves a second common-mode path closed, from the outputs through Rf to the input common mode and the input pair's tail, so the measured margin belongs to neither loop.
     - serious
     - The cmloop bench breaks both OTA outputs in common mode and combines voltage and current injections.
     - cm_pm at every corner, and the vocm step in the cmloop bench, which runs with both loops closed.

Layout plan
-----------

The layout plan was reviewed before the core was drawn, against the first-cut netlists of vitsa_ota and vitsa_cmfb, the kit's PCells and rule decks and the sign-off tool's deck list.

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
     - The recorded run of ``signoff sim signoff/vitsa.toml transfer --schematic --samples 50``.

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
     - The model bench at every corner (model_bandwidth -2.62 % worst, ff_hot, full run), and the calibration record on mismatch samples.
   * - M2
     - The reference starts by leakage at tt within the startup row's 20 us without its start-up device, so a fault judged at tt alone is not caught.
     - minor
     - The fault check reruns the startup row at every corner, and the reference stays at zero at ss_cold.
     - The planted fault startup_drain_open (faults check of signoff/vitsa.toml).
   * - M3
     - signoff/vitsa.toml runs no LVS, and the transfer bench printed a gain from ngspice's transient fallback when the drawn core had no DC solution.
     - serious
     - The transfer, noise and psrr benches check their run logs. The layout fault stays in signoff/vitsa_core.toml, where LVS catches it.
     - The planted fault miller_via_missing (faults check of signoff/vitsa_core.toml), and tests/test_runlog.py.
