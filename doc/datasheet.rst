VITSA current-sense front end
=============================

VITSA senses the current of an AI accelerator's core rail across a 0.1 mOhm package shunt.
It amplifies the shunt voltage into a differential output around a 0.6 V common mode and drives the 2 pF sampling capacitors of the chip's telemetry ADC.
In range A (gsel low) the gain is 10, and a rail current of -50 to +500 A gives -50 to +500 mV at the output.
In range B (gsel high) the gain is 32 over -15.6 to +156 A, for light loads where range A's resolution is coarse.
The tables give both ranges side by side.
The channel is built on IHP SG13G2 with the 1.2 V sg13_lv devices and needs no trim.

Description
-----------

The channel is a fully differential inverting stage around a two-stage Miller OTA.
The shunt is reached through its Kelvin traces. Each side of the feedback network is one string of 33 identical rppd units from its Kelvin input to the opposite output, and a PMOS switch joins the OTA input to the tap after three units, so the gain is 30/3 = 10 (after one unit in range B, 32/1).
The OTA inputs therefore sit at (10 Vs + vocm)/11, between about 0.70 and 0.89 V over the rail range, the full scale and the ripple.

The OTA has an NMOS input pair in a common-centroid array, a folded-cascode first stage and an NMOS common-source second stage fed by a PMOS current source, compensated by 4 pF cap_cmim Miller capacitors with rppd nulling resistors.
In range B 0.8 pF of each Miller capacitor is switched to the other side's nulling node, so the differential Miller capacitance falls to 2.4 pF while the common-mode loop keeps 4 pF.
A separate common-mode loop senses the outputs through rppd resistors and steers part of the first-stage loads through a five-transistor error amplifier, so the output common mode follows vocm.
A beta-multiplier reference with its own start-up biases both amplifiers.

Block diagram
-------------

::

                         vitsa_bias ---- nbias, pbias, obias to the OTA and the error amplifier

   inp --- Rin ---+-- xp --[+ vitsa_ota +]-- outp --+-------------- 2 pF
                  |        [           ]            |
   inn --- Rin ---|-+ xn --[-    cmfb  -]-- outn ---|-+------------ 2 pF
                  | |            ^                  | |
                  | |            +-- vitsa_cmfb ----+-+  (senses outp, outn against vocm)
                  | |                               | |
                  | +-------------- Rf -------------+ |   Rf from outp to xn
                  +---------------- Rf ---------------+   Rf from outn to xp

.. list-table:: Blocks
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - View
     - Function
   * - vitsa_bias
     - drawn
     - Beta-multiplier current reference on an rppd resistor, with a start-up that turns off once the reference runs, and the gate of the OTA's output sources
   * - vitsa_ota
     - drawn
     - Two-stage Miller OTA, NMOS pair, folded cascode, NMOS second stage with PMOS sources
   * - vitsa_cmfb
     - drawn
     - Output common-mode loop, rppd sense resistors and five-transistor error amplifier
   * - vitsa_fbnet
     - drawn
     - Two tapped strings of 33 rppd units, PMOS tap switches in wells on the Kelvin inputs, and two inverters on gsel

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.2 V supply
   * - vss
     - supply
     - Ground
   * - inp
     - input
     - Kelvin tap on the rail side of the shunt
   * - inn
     - input
     - Kelvin tap on the load side of the shunt
   * - vocm
     - input
     - Output common-mode reference, 0.6 V
   * - outp, outn
     - output
     - Differential output to the ADC, 10 times the shunt voltage (32 times in range B)
   * - gsel
     - input
     - Range select, low for range A and high for range B, a static 1.2 V CMOS input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - 0
     - 27
     - 105
     - C
   * - Rail voltage at the shunt
     - 0.75
     -
     - 0.9
     - V
   * - Rail current, range A
     - -50
     -
     - 500
     - A
   * - Rail current, range B
     - -15.6
     -
     - 156
     - A
   * - Rail ripple at 1 MHz
     -
     - 20
     -
     - mVpp
   * - Load on each output (cap_cmim)
     -
     - 2
     -
     - pF
   * - vocm
     -
     - 0.6
     -
     - V

Electrical characteristics
--------------------------

The figures below come from the full run, ``signoff run signoff/vitsa.toml`` (signoff 1.6c), over the five locked corners tt, ss_cold, ss_hot, ff_hot and fs_hot, each at rail voltages of 0.75 and 0.9 V.
In the full run all four blocks are the netlists extracted from their layout, and the wires between blocks keep the estimates of circuits/vitsa.sp. The netlist column gives the netlist that signoff names for each row in that run.
The typical value is tt with the rail at 0.9 V.
Range A's columns come from the runs with gsel low and range B's from the runs of the same full run with gsel high (the rows gain_b, noise_density_b, model_bandwidth_b and the others of range B).
A row with no range B figures is run in range A alone, as the specification's offset, PSRR and start-up rows and the output common-mode row are.
Rows whose conditions name samples come from fixed-seed mismatch samples at tt and give the extremes over the samples, or the 3-sigma band for the offset.
The specification sets the offset from a schematic run, which gives -3.87 to +4.07 mV over 50 fixed-seed samples at tt (``make offset``, Design notes, section "Offset on the extracted core").
The supply current is given over every locked corner in both ranges, while its limit of 1.1 mA applies at tt.
The rail ripple rejection is the differential gain over the gain from the rail's ripple to the differential output, with the ripple driven in the rail so that it reaches both Kelvin inputs as a common mode (benches/ripple.sp).
Without mismatch the channel rejects it by over 100 dB (Design notes, section "Rail ripple rejection"), so the figure is set by mismatch and is given over 50 fixed-seed samples at tt, where the row ripple_rejection holds the worst of the three frequencies at 60 dB or more.
The start-up rows depend on vitsa_bias alone.
The model rows compare the fitted model with the extracted channel at the same corner and in the same range.
The range switch table gives the time for the output to come within 2.5 mV (0.5 % of 500 mV) of its new value after gsel switches to range B and back at a steady 100 A, the later of the two edges (benches/rangeswitch.sp), and the switch figures of the feedback network alone (benches/switches.sp).
The tables are generated from the run's folder by ``python3 doc/datasheet_tables.py build/signoff/vitsa > doc/datasheet_tables.rst``.

.. include:: datasheet_tables.rst

Closed-loop response
--------------------

The closed-loop gain of the transistor channel and of the fitted model in both ranges, at tt with the rail at 0.9 V, from the model bench of the full run.
Range B's feedback factor of 1/33 and its smaller differential Miller capacitance put its bandwidth at 4.69 MHz, against 9.31 MHz in range A.

.. image:: datasheet_gain.png

Noise
-----

The input-referred noise density at the shunt, with the model and with the extracted channel, at tt, ss_cold and ff_hot with the rail at 0.9 V, in range A (left) and range B (right), from ``make records`` (Model records, sections "Noise spectrum" and "Noise spectrum in range B").
The flicker noise of the first stage dominates below a few hundred kilohertz.
In range B the input resistor is one unit of the string rather than three, and the OTA's own noise reaches the shunt through 33/32 rather than 11/10, so the white floor falls from about 11.7 to 8.9 nV/rtHz at tt.

.. image:: datasheet_noise.png

Settling
--------

The 200 mV differential output step of the settle bench at tt with the rail at 0.9 V, from the full run, with the 0.5 % band.

.. image:: datasheet_step.png

Transfer and linearity
----------------------

The settled output of the model channel over a rail current stepping from -50 to +500 A in 10 A steps with the rail's ripple, and its deviation from the best-fit line in % of the 500 mV full scale, at tt with the rail at 0.9 V, from ``make records`` (Model records, section "Staircase").
The six plateaus of the transistor channel's staircase in the channel bench of the full run are drawn over it.
The model is linear, so its deviation stays near zero, while the transistors bow by a few thousandths of a percent (the linearity row of the table above).

.. image:: datasheet_staircase.png

Behavioural model
-----------------

model/vitsa_ota.va models the OTA together with its common-mode loop for runs that are too long for the transistors.
The differential gain is

.. math::

   A(s) = a_0 \, \frac{1 - s/(2\pi f_z)}{(1 + s/(2\pi f_{p1}))\,(1 + s/(2\pi f_{p2}))}

applied to the input voltage plus the offset vos, with the output common mode held at vocm through 10 Ohm per output.
The input noise density is en times the square root of (1 + fcorner/f).
The model bench (``signoff sim signoff/vitsa.toml model``) fits a0, the poles and the zero to the OTA's gain measured inside the closed channel, fits en and fcorner to an open-loop noise run of the OTA with its common-mode loop and bias, and takes vos from the channel's operating point, all at the corner under test.
It then closes the model in the channel with the kit's feedback network and the 2 pF loads and compares the closed-loop -3 dB bandwidth with the transistors'.
The model is linear, with no slew or swing limit.
The second pole and the zero are effective values, fitted up to four times the closed-loop bandwidth.
Its bandwidth comes out 2.5 to 4.2 % below the transistors' in range A and 0.7 to 1.0 % below in range B (model rows of the table above).
The gap is probably the OTA's input capacitance, which the model leaves out and which matters more near range A's higher crossover.
That cause has not been measured.
The model is fitted in the range of the run, and its parameters move by a few percent between the ranges (fitted model parameters above).

Layout
------

The pictures below show vitsa_ota, vitsa_cmfb, vitsa_bias and vitsa_fbnet, each drawn by its own script in layout/ with the shared helpers in layout/drawing.py.
The input pair is a common-centroid array of four units a side with dummies, and the fold sources, cascodes, sinks and output sources are split into halves in ABBA order across the centre line with dummies at the row ends.
The sense resistors of vitsa_cmfb are interleaved segment by segment, and its bypass capacitors sit beside the error amplifier with their bottom plates on the outputs.
vitsa_bias holds its NMOS mirror units in one row with xm1 at the centre and dummies at the ends, the PMOS mirror fingers in ABCCBA order in one well, the start-up devices beside the reference branch, and the rppd resistor outside the wells along the bottom edge.
vitsa_fbnet interleaves the two strings unit by unit in one row of 68 rppd units with a dummy at each end, side n the mirror image of side p, with every unit wired alike and the switches and inverters along the edge that faces the OTA's inputs.
Each Miller capacitor of vitsa_ota is drawn as its fixed and its switched part side by side, mirrored about the centre line, with the compensation switches under the switched part and the gsel inverters on the centre line.
Every port of every cell is a pin at the cell's edge.
All four cells pass DRC and LVS in the sign-off runs of the core's configuration (``signoff run signoff/vitsa_core.toml``) and of their own configurations.
Those runs check no antenna rules, and they judge density only on a finished tile (a cell marked density = true), which none of the cells is.

.. image:: vitsa_ota.png
.. image:: vitsa_cmfb.png
.. image:: vitsa_bias.png
.. image:: vitsa_fbnet.png

Status
------

Every locked row and every own row, range B's included, is met at the locked corners in the full run.
The stretch row of 12 nV/rtHz is missed, with 14.36 nV/rtHz at ss_hot in the same run.
Outside the locked corners, the own row saturation_margin is missed at some crossing corners (Crossing corners).
Every open item is listed in signoff/pending.
