# VITSA

VITSA is a low-noise current-sense front end for the core rail of an AI accelerator, on IHP SG13G2 with the 1.2 V sg13_lv devices.
The rail current flows through a 0.1 mOhm shunt, and the channel amplifies the shunt voltage into a differential output that drives the 2 pF sampling capacitors of the telemetry ADC.
The pin gsel selects the gain.
In range A (gsel low) the gain is 10 and the full scale of -50 to +500 A gives -50 to +500 mV at the output, around a 0.6 V common mode.
In range B (gsel high) the gain is 32 and -15.6 to +156 A give the same output span, for light loads where range A's resolution is coarse.

The channel is a fully differential inverting stage around a two-stage Miller OTA.
The first stage is a folded cascode with an NMOS input pair, because the kit's low-voltage NMOS has an intrinsic gain of only 20 to 45 and a plain two-stage amplifier reaches about 28 dB of loop gain.
The second stage is an NMOS common-source driver on the first-stage output, fed by a PMOS current source on a bias of its own, so every device keeps its saturation margin at full scale.
A separate five-transistor error amplifier holds the output common mode at vocm by steering part of the first-stage loads.
Each side of the feedback network is one string of 33 identical rppd units from its Kelvin input to the opposite output.
A PMOS switch joins the OTA input to the tap after three units in range A (30/3 = 10) or after one unit in range B (32/1), so the gain is a count of units in both ranges and no switch carries signal current.

```
                   vitsa_bias ---- nbias, pbias, obias to the OTA and the error amplifier

 inp --[1]-- tp1 --[2]--[3]-- tp3 --[4] ... [33]-- outn     string p, 33 units
              |                |
              B                A                             tap switches, gates from gsel through two inverters
              +------ xp ------+
                       |
                 [+ vitsa_ota +]-- outp ----------- 2 pF
                 [-    cmfb  -]-- outn ----------- 2 pF
                       |             ^
              +------ xn ------+     +-- vitsa_cmfb (senses outp, outn against vocm)
              B                A
              |                |
 inn --[1]-- tn1 --[2]--[3]-- tn3 --[4] ... [33]-- outp     string n, 33 units

 every block drawn and extracted; the nets between blocks carry estimated wire loads
```

## Results

Every figure below except the schematic offset line comes from the full run, `signoff run signoff/vitsa.toml` (signoff 1.6c), in which all four blocks are the netlists extracted from their layout and the nets between blocks carry the wire estimates of circuits/vitsa.sp.
The schematic offset line is recorded by `make offset`, which runs `signoff sim signoff/vitsa.toml transfer --schematic --samples 50 -j 2`.
The worst figure covers the five locked corners (tt, ss_cold, ss_hot, ff_hot, fs_hot) at both rail ends, or the fixed-seed mismatch samples at tt where the row says so.
The rows of the first table are range A's (gsel low), except saturation_margin, which holds in both ranges.

| Row | Limit | tt, 0.9 V rail | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| gain | 9.9 to 10.1 V/V | 9.987 | 9.976 | fs_hot, 0.9 V | extracted | met |
| gain_mismatch | 9.9 to 10.1 V/V | | 9.965 | tt, 0.9 V, sample 15 | extracted | met |
| offset, 3 sigma | -6 to 6 mV | | -4.18 to +4.15 | tt, 50 samples | extracted | met |
| offset, 3 sigma | -6 to 6 mV | | -3.87 to +4.07 | tt, 50 samples | schematic, make offset | met |
| noise_density at 1 MHz | at most 20 nV/rtHz | 11.73 | 14.36 | ss_hot, 0.75 V | extracted | met |
| noise_density_stretch | at most 12 nV/rtHz | 11.73 | 14.36 | ss_hot, 0.75 V | extracted | missed, gates nothing |
| noise_total, 1 kHz to 2 MHz | at most 60 uVrms | 19.93 | 24.37 | ss_hot, 0.75 V | extracted | met |
| loop_pm | at least 55 deg | 79.6 (7.5 MHz, T0 62 dB) | 78.0 | fs_hot, 0.75 V | extracted | met |
| cm_pm | at least 45 deg | 60.1 (14 MHz) | 57.0 | fs_hot, 0.75 V | extracted | met |
| settling, 200 mV to 0.5% | at most 500 ns | 103 | 137 | ss_cold, 0.75 V | extracted | met |
| supply_current | at most 1.1 mA | 0.783 | 0.783 | tt | extracted | met |
| function_typical | at most 1.5 % | 0.133 | 0.133 | tt | extracted | met |
| function | at most 1.5 % | 0.133 | 0.238 | fs_hot, 0.9 V | extracted | met |
| startup | at most 20 us | 9.14 | 9.27 | fs_hot | extracted | met |
| startup_off | at most 1 % | 0.0018 | 0.081 | ff_hot | extracted | met |
| psrr_stretch at 100 kHz | at least 40 dB | | 77.4 | tt, 0.9 V, sample 6 | extracted | met |
| model_bandwidth | within 15 % | -3.19 (9.02 against 9.31 MHz) | -4.21 | ff_hot, 0.9 V | model against extracted | met |
| common_mode_mismatch (own row) | at most 30 mV | | 20.55 | tt, 0.75 V, sample 21 | extracted | met |
| saturation_margin (own row, both ranges) | at least 50 mV | 60.1 | 53.1 | ff_hot, range A, 0.75 V, 500 A | extracted | met |
| open_loop_gain_typical (own row) | at least 11,000 | 13,582 | 13,582 | tt, 0.9 V | model fit to the extracted channel | met |
| open_loop_gain (own row) | at least 4,000 | 13,582 | 6,202 | fs_hot, 0.9 V | model fit to the extracted channel | met |

Range B has rows of its own in signoff/vitsa.toml, at the specification's limits, each run with gsel high.

| Row | Limit | tt, 0.9 V rail | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| gain_b | 31.68 to 32.32 V/V | 31.875 | 31.773 | fs_hot, 0.9 V | extracted | met |
| gain_b_mismatch | 31.68 to 32.32 V/V | | 31.756 | tt, 0.9 V, sample 2 | extracted | met |
| noise_density_b at 1 MHz | at most 20 nV/rtHz | 8.91 | 11.08 | ss_hot, 0.75 V | extracted | met |
| loop_pm_b | at least 55 deg | 81.1 (3.9 MHz, T0 53 dB) | 80.2 | ff_hot, 0.75 V | extracted | met |
| cm_pm_b | at least 45 deg | 60.3 (14 MHz) | 57.1 | fs_hot, 0.75 V | extracted | met |
| settling_b, 200 mV to 0.5% | at most 500 ns | 190 | 250 | ss_cold, 0.75 V | extracted | met |
| function_b, -15 to 150 A | at most 1.5 % | 0.380 | 0.687 | fs_hot, 0.9 V | extracted | met |
| range_switch, both edges at 100 A | at most 2 us | 0.158 | 0.210 | ss_cold, 0.75 V | extracted | met |
| model_bandwidth_b | within 15 % | -0.74 (4.66 against 4.69 MHz) | -0.95 | ff_hot, 0.75 V | model against extracted | met |

The transfer bench takes range B's gain from 0 to 150 A, the settling step is 50 to 112.5 A (200 mV at gain 32), and the staircase steps through -15, 0, 30, 75, 120 and 150 A with the rail's ripple.
The range switch bench holds the rail at 100 A and drives gsel through 1 kOhm with 10 ns edges, and the slower edge is always the one into range B.
The input pair keeps 83.7 mV of drain margin in range B at fs_hot with the rail at 0.9 V, and 98.9 mV in range A (loop bench at 0 A), where the OTA before this release kept 50.0 and 65.6 mV (Design review, B1).
Range B has a faster loop than its feedback factor alone would give.
Each 4 pF Miller capacitor is split into 3.2 pF and 0.8 pF, and in range B NMOS switches move the smaller part's top plate to the other side's nulling node.
A differential signal then sees 2.4 pF and a common-mode signal still 4 pF, so range B's loop crosses over at 2.9 MHz at ss_cold with the rail at 0.75 V (1.9 MHz before), while range A and the common-mode loop keep their compensation.
settling_b reads 250 ns at worst, against a design goal of 300 ns and the row's 500 ns, at no extra supply current (Design notes, section "Range B's gain-bandwidth").

The rejection of the rail's ripple has an own row in both ranges.
The ripple bench drives the ripple in the rail, so that it reaches both Kelvin inputs as a common mode, and then the same amplitude differentially, and takes the differential gain over the common-mode gain at the output at 10 kHz, 100 kHz and 1 MHz.

| Row | Limit | Range A, worst | Range B, worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| ripple_rejection, worst of 10 kHz, 100 kHz and 1 MHz | at least 60 dB | 63.02 | 66.39 | tt, 0.75 V, samples 12 (A) and 15 (B) | extracted | met |

Without mismatch the channel rejects the ripple by 105 dB in range A and 114 dB in range B at 1 MHz, 20 dB more a decade lower (`signoff sim signoff/vitsa.toml ripple --corner tt --at vrail=0.75,0.9 --at gsel=0,1 --samples 0`, Design notes, section "Rail ripple rejection"), so the row is judged over 50 fixed-seed samples at tt, where the worst samples are flat over frequency and the feedback network's ratio mismatch sets the figure.

The feedback network's switches and the power-up have own rows in both ranges.

| Row | Limit | tt, 0.9 V rail | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| powerup_input_current | at most 50 uA | 29.96 | 37.88 | ff_hot, 0.9 V | extracted | met |
| switch_on_resistance | at most 300 Ohm | 102.4 (range A) | 214.8 | ss_cold, range A, 0.75 V | extracted network alone | met |
| switch_capacitance | at most 0.3 pF | 0.157 (range A) | 0.159 | ff_hot, range A, 0.9 V | extracted network alone | met |
| switch_leakage | at most 1 nA | | 0.064 | fs_hot, 0.9 V | extracted network alone | met |

powerup_input_current is the largest current out of either Kelvin input while vdd ramps over 10 us under a rail that is already up, the string's own current included.
A switch well on vdd would forward-bias during that ramp, and a copy of the network with its wells moved to vdd reads 122 uA at tt (Design notes, section "Power-up from a rail step").
switch_leakage is judged at the three corners at 105 C.

The second offset line is the schematic mismatch run, which the specification names as the offset's source (Design notes, section "Offset on the extracted core").
The worst saturation margin belongs to one finger of the NMOS cascode xm9p at the high output, which the margins check lists as xdut.xota.x2 (drain xdut.xota.d1p, gate xdut.xota.ncas, source xdut.xota.sinkp), because the extracted netlist renumbers the devices.
The two open-loop gain rows hold the OTA's DC gain, which the model bench fits with the feedback network and the ADC load in place, for the second gain range's gain budget.
The supply current row holds at tt only, and the channel bench gives 0.539 mA at ss_cold to 1.370 mA at ff_hot over the locked corners in range A, and the same within 2 uA in range B.
The start-up rows find the reference branch and the start-up device by their terminal nets in the run's netlist (measure.startbench), and the margins check leaves out every device on the reference's sense net and the range devices by their nets, so no check reads a block by device name.

The drawn core, the reference and the feedback network also have configurations of their own.

| Configuration | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| signoff/vitsa_core.toml | core_loop_pm | at least 55 deg | 78.02 | fs_hot, 0.75 V | met |
| signoff/vitsa_bias.toml | bias_startup, the reference alone with the gates that it feeds | at most 20 us | 9.25 | fs_hot | met |
| signoff/vitsa_fbnet.toml | fbnet_ratio, range A's tap ratio | 9.9 to 10.1 V/V | 9.9997 | ff_hot, 0.9 V | met |
| signoff/vitsa_fbnet.toml | fbnet_ratio_b (own row), range B's tap ratio of the worse side | 31.68 to 32.32 V/V | 32.011 | ff_hot, 0.75 V | met |

core_loop_pm is the differential loop phase margin of the extracted core, closed by the extracted feedback network with 2 pF of cap_cmim on each output.
fbnet_ratio loads xp and xn with the OTA's input pair devices.
The runs of signoff/vitsa_core.toml, signoff/vitsa_bias.toml and signoff/vitsa_fbnet.toml pass DRC, LVS and pex of their cells (signoff/vitsa.toml, of kind models, runs none), and all four runs end in SIGNOFF PASS.

The core's run catches the planted layout fault miller_via_missing (the Miller capacitor's via stack left out) by LVS.
The full run catches the planted model fault model_pole_in_rad (the model's first pole computed as if it were given in rad/s) in both ranges, by model_bandwidth at -87.33 % and by model_bandwidth_b at -86.50 % (the entry model_pole_in_rad_b plants the same patch), and the three planted circuit faults, each made in the schematic and in the layout script: startup_drain_open (the drain of the reference's start-up device mistyped, caught by startup, 1000 us at ss_cold), miller_cap_as_load (both parts of each Miller capacitor drawn at half height, 2 pF a side like the ADC load, which doubles the model's fitted first pole and is caught by cm_pm at 42.42 degrees) and tap_copied_across (the range B switch of one side joined to the range A tap, caught by gain_b at 14.51 V/V).
The configurations of the reference and the network plant startup_drain_open and tap_copied_across too, caught by bias_startup and fbnet_ratio_b.
The crossings of the corners are recorded in doc/crossings.rst.

Every open item, and every part of the specification that is not built yet, is listed with its reason in signoff/pending, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply (1.08 to 1.32 V) and ground |
| inp, inn | input | Kelvin taps of the shunt, rail side and load side, 0.75 to 0.9 V |
| vocm | input | output common-mode reference, 0.6 V |
| outp, outn | output | differential output to the ADC, 10 times the shunt voltage in range A and 32 times in range B |
| gsel | input | range select, low for range A and high for range B, a static 1.2 V CMOS input that drives one small inverter in vitsa_fbnet and one in vitsa_ota |

## Blocks

| Cell | Netlist | View | Contents |
|---|---|---|---|
| vitsa_bias | circuits/vitsa_bias.sp | drawn | beta multiplier on an rppd resistor, 9.6 uA at tt, start-up that turns off by a current ratio, and obias, a PMOS diode at a quarter of the pbias unit's density for the output sources |
| vitsa_ota | circuits/vitsa_ota.sp | drawn | NMOS pair and folded cascode with low-density sinks on a sink bias of their own, NMOS common-source second stage with a 130 uA PMOS source on obias, rppd nulling resistors and 4 pF cap_cmim Miller capacitors, each split into 3.2 pF fixed and 0.8 pF whose top plate NMOS switches move to the other side's nulling node in range B, behind an inverter on gsel |
| vitsa_cmfb | circuits/vitsa_cmfb.sp | drawn | 200 kOhm rppd sense resistors of 14 segments each, bypassed by cap_cmim with the bottom plates on the outputs, five-transistor error amplifier with both PMOS loads diode-connected |
| vitsa_fbnet | circuits/vitsa_fbnet.sp | drawn | one string a side of 33 rppd units of 4 by 10 um with end dummies, taps after units 1 and 3, PMOS tap switches of 32 by 0.13 um in an NWell on each side's Kelvin input, two inverters on gsel for the switch gates |
| vitsa | circuits/vitsa.sp | schematic | the channel, with the cmfb net between vitsa_cmfb and vitsa_ota, the range pin gsel and the estimated wire loads of the nets between blocks |

## Layout

Each block has a short KLayout script of its own in layout/ (vitsa_bias.py, vitsa_ota.py, vitsa_cmfb.py and vitsa_fbnet.py), beside the shared helpers in layout/drawing.py.
The scripts place the kit's PCells and draw their wiring into build/gds.
In vitsa_ota the input pair is a common-centroid array (four units a side in an ABBA row over a BAAB row, dummies at the row ends), and its fold buses swap heights between the two rows.
The fold sources, the cascodes, the sinks and the output sources are each split into halves placed in ABBA order across the centre line, with a one-finger dummy at each row end.
In each of these rows a net's bus runs low on one half and high on the other, and the two buses cross at the centre line, so the matched nets carry the same wiring (foldp 119.39 against foldn 119.12 fF in ``signoff extract signoff/vitsa_core.toml vitsa_ota``).
The two-finger drivers xm7 are drawn whole, one beside each side of the pair, and the Miller capacitors and nulling resistors sit mirrored above the rows.
Each Miller capacitor's two parts stand side by side, the switched part nearest the centre line, with its two switches under it and the gsel inverters on the centre line between them.
In vitsa_cmfb the two sense resistors are interleaved segment by segment with end dummies, and the bypass capacitors sit beside the error amplifier, so neither resistor is covered.
In vitsa_bias the NMOS mirror units (xm1 at the centre, xm6 and xm12 beside it, four units of xm2 on each side) share one row with a dummy at each end, the PMOS mirror fingers of xm3, xm4 and xm5 run ABCCBA ABCCBA in one well with xm8 and xm13 at its ends, the start-up devices sit beside the reference branch, and the rppd resistor lies outside every well along the bottom edge.
In vitsa_fbnet the two strings are interleaved unit by unit in one row of 68 rppd units with a dummy at each end. Side p runs left to right and side n right to left, so the taps of the two sides sit at mirror places about the centre, and every unit has the same stubs, vias and link length. The tap switches sit in a well on each side's Kelvin input and the inverters in a well on vdd, along the top edge that faces the OTA's inputs.
Every port of every cell is a pin at the cell's edge, vdd and vss have pins on both sides, and in vitsa_ota inp and inn enter side by side at the bottom edge between vss shields.
Tie strips run along every device row and are fed from both ends.

| Cell | Area | Extracted wiring | DRC | LVS |
|---|---|---|---|---|
| vitsa_bias | 4794 um² (132 by 36 um) | 232.0 fF | no violation | match |
| vitsa_ota | 16551 um² (108 by 153 um) | 1008.0 fF | no violation | match |
| vitsa_cmfb | 2972 um² (59 by 50 um) | 168.8 fF | no violation | match |
| vitsa_fbnet | 9615 um² (320 by 30 um) | 561.6 fF | no violation | match |

These figures come from the sign-off run of the core's configuration (`signoff run signoff/vitsa_core.toml`, signoff 1.6c), which lists all four cells, and the same figures come from the runs of signoff/vitsa_bias.toml and signoff/vitsa_fbnet.toml.
The sign-off runs no antenna rules, and it judges density only on a finished tile (a cell marked density = true), which none of the cells is.
The own rule script (``make rules``) measures the farthest N+ from a substrate tie at 4.52 um in vitsa_bias, 12.10 um in vitsa_ota, 6.10 um in vitsa_cmfb and 5.40 um in vitsa_fbnet (LU.b, 20 um), and finds no space beside a wide line under its limit on any metal.
``make rc-record`` runs the drawn channel once with vitsa_ota extracted with its wire resistance, outside CI: the systematic input offset stays within 3.8 uV and the two halves' fold sources within 6.9 uV of each other at tt, ss_cold and ff_hot (last run after the reference and the network were drawn, Design notes, section "Supply feed with wire resistance").

![vitsa_ota](doc/vitsa_ota.png) ![vitsa_cmfb](doc/vitsa_cmfb.png)

![vitsa_bias](doc/vitsa_bias.png)

![vitsa_fbnet](doc/vitsa_fbnet.png)

## Model

model/vitsa_ota.va is a Verilog-A model of the OTA with its common-mode loop: a DC gain and two poles with the nulling zero, the output common mode held at vocm, an input offset, and white and flicker input noise.
OpenVAF compiles it into build/model, and signoff loads it through [spice] osdi.
model/vitsa_model.sp is the channel with the model in place of the OTA, its common-mode loop and bias, beside the kit's feedback network and the wire estimates.
The model bench (measure/modelbench.py) fits it at each corner and in the range of the run to block runs of the extracted channel, closes it in the channel with the kit's feedback network and the 2 pF loads, and compares the closed-loop -3 dB bandwidth with the transistors'.
The rows model_bandwidth and model_bandwidth_b hold that comparison in range A and range B.
The records that are too long for CI run the model through ``make records``: the staircase in 10 A steps in range A and 3 A steps in range B, the noise spectrum from 100 Hz to 10 MHz in both ranges, the range switch at 100 A, and the zero-current calibration of five mismatch samples.

## Use

```
make gds        # build/gds/CELL.gds of the four blocks from layout/CELL.py
make sim        # the channel bench at tt: power-up, then the rail-current staircase with ripple
make rules      # the own measurement of LU.b and the wide-line spacing rules on the four drawn cells
make test       # the tests, the rule figures, the whole sign-off and the pending list, as CI runs it
make crossings  # the crossing corners, outside CI, recorded in doc/crossings.rst
make offset     # the schematic offset run, outside CI, kept in build/records
make rc-record  # the channel with vitsa_ota's wire resistance, outside CI, kept in build/records
make model      # build/model/vitsa_ota.osdi from model/vitsa_ota.va
make records    # the model records at tt, ss_cold and ff_hot in both ranges, outside CI, written to doc/records.rst
make datasheet  # the datasheet's curves in doc/ from the full run and the records
make pictures   # doc/CELL.png of the four blocks from the built GDS
```

The project needs these tools on the machine: ngspice, OpenVAF, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy, pytest and the klayout module, and `signoff`, the project's sign-off tool.
``make datasheet`` also needs matplotlib, which CI does not install because it draws no curves.
The layout script runs under PYTHON_EXE where it is set, else under the Python given to make.
Only a last line of SIGNOFF PASS from `signoff run` is signed off.
.ci/run installs the Python packages in a virtual environment and then runs `make test`.

## Documents

- doc/datasheet.rst, the datasheet of the channel, with its curves
- doc/records.rst, the model records that are too long for CI
- doc/design_review.rst, the findings of the design reviews and what covers each
- doc/design_notes.rst, the design failures met so far, with cause and fix
- doc/crossings.rst, the crossing corners, run once outside CI
