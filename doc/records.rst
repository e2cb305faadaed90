.. This page is written by ``python3 -m measure.records report`` after the runs of ``make records``.
.. Edit measure/records_page.py or the benches, not this page.

Model records
=============

The records run the fitted OTA model (model/vitsa_ota.va) in the channel, with the feedback network vitsa_fbnet and the 2 pF ADC load, for runs that are too long for CI.
Each run first fits the model to block runs of the transistor channel at its own corner, rail end and range (measure.modelbench), so no fit is shared between runs.
The transistor runs use the sign-off netlists, with every block extracted from its layout.
The records are defined in records/vitsa_records.toml, which includes signoff/vitsa.toml and lies outside signoff/, so CI does not run them.
``make records`` runs the commands given under each record and then writes this page, also when a run fails, and exits with an error after it if one did.
A run that gave no record is listed under its table with the error that stopped it.
The data of every table is kept as CSV files in build/records/CORNER_vrail_V/ for range A and the range switch, and in build/records/CORNER_gsel_1_vrail_V/ for range B, under the same file names.

Staircase
---------

The rail current steps from -50 to +500 A in 10 A steps of 2 us with 20 ns edges, and the rail carries 20 mVpp of ripple at 1 MHz (benches/records_staircase.sp).
The settled output of each step is its mean over one whole ripple period from 0.9 us after the edge.
We fit a least-squares line to the settled output against the rail current.
The linearity is the largest deviation from that line, in % of the 500 mV full scale.
The gain of an ideal channel is 1 mV/A, 10 V/V on the 0.1 mOhm shunt.
The model has no nonlinearity and no output limit of its own, so this record does not cover the swing limits of the transistor channel, which the sign-off's channel and margins benches judge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - Gain, mV/A
     - Line at 0 A, mV
     - Linearity, % of 500 mV
   * - tt
     - 0.75 V
     - 0.99872
     - -2.4e-07
     - 5e-06
   * - tt
     - 0.9 V
     - 0.99869
     - 5.64e-06
     - 6.3e-06
   * - ss_cold
     - 0.75 V
     - 0.99878
     - -1.7e-06
     - 3.3e-06
   * - ss_cold
     - 0.9 V
     - 0.99875
     - 4.13e-06
     - 3e-06
   * - ff_hot
     - 0.75 V
     - 0.99840
     - -2.37e-05
     - 1.4e-05
   * - ff_hot
     - 0.9 V
     - 0.99836
     - -1.29e-06
     - 8.2e-06

Command::

   signoff sim records/vitsa_records.toml staircase --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 -j 3

Noise spectrum
--------------

The input-referred noise density is taken at a source in the rail-side Kelvin lead, as in benches/noise.sp, from 100 Hz to 10 MHz at 50 points a decade.
The same deck (benches/records_spectrum.sp) holds the transistor channel and the model channel, so both sweeps share their points.
The total is integrated from 1 kHz to 2 MHz, with the power density taken as a power law between points.
Densities are in nV/rtHz.

Model channel:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - Total, uVrms
   * - tt
     - 0.75 V
     - 143.27
     - 46.49
     - 18.01
     - 11.87
     - 11.07
     - 19.89
   * - tt
     - 0.9 V
     - 148.40
     - 48.02
     - 18.29
     - 11.73
     - 10.86
     - 19.94
   * - ss_cold
     - 0.75 V
     - 135.11
     - 44.02
     - 17.51
     - 11.98
     - 11.28
     - 19.70
   * - ss_cold
     - 0.9 V
     - 141.32
     - 45.86
     - 17.79
     - 11.74
     - 10.95
     - 19.66
   * - ff_hot
     - 0.75 V
     - 172.20
     - 55.55
     - 20.72
     - 12.79
     - 11.71
     - 22.19
   * - ff_hot
     - 0.9 V
     - 175.26
     - 56.47
     - 20.88
     - 12.68
     - 11.54
     - 22.20

Transistor channel:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - Total, uVrms
   * - tt
     - 0.75 V
     - 143.26
     - 46.48
     - 18.01
     - 11.87
     - 11.18
     - 19.90
   * - tt
     - 0.9 V
     - 148.43
     - 48.03
     - 18.30
     - 11.73
     - 10.96
     - 19.94
   * - ss_cold
     - 0.75 V
     - 135.08
     - 44.02
     - 17.51
     - 11.98
     - 11.46
     - 19.71
   * - ss_cold
     - 0.9 V
     - 141.36
     - 45.87
     - 17.79
     - 11.74
     - 11.12
     - 19.67
   * - ff_hot
     - 0.75 V
     - 172.19
     - 55.55
     - 20.72
     - 12.79
     - 11.78
     - 22.19
   * - ff_hot
     - 0.9 V
     - 175.28
     - 56.48
     - 20.88
     - 12.68
     - 11.61
     - 22.20

The highest density at 1 MHz is 12.79 nV/rtHz (transistor channel, ff_hot, 0.75 V), within the specification's 20 nV/rtHz.

Command::

   signoff sim records/vitsa_records.toml spectrum --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 -j 3

Calibration
-----------

The system stores the channel's output at zero rail current and subtracts it from later samples.
For each of signoff's fixed-seed mismatch samples named in the table, the model is fitted to that sample's transistor runs, so its offset vos is the sample's own, and then run through the staircase above.
The stored output is the settled output of the 0 A step.
The errors are the worst settled difference from 10 times the shunt voltage over the staircase, before and after the stored output is subtracted, in % of 500 mV.
Note that the feedback network of the model channel takes its mismatch from the same seed but in another device order than the transistor run, so it is not the same draw.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - Sample
     - Seed
     - vos, uV
     - Stored, mV
     - Error before, %
     - Error after, %
   * - tt
     - 0.75 V
     - 1
     - 1
     - -1652.3
     - -18.339
     - 3.767
     - 0.099
   * - tt
     - 0.75 V
     - 2
     - 2
     - 257.9
     - 2.811
     - 0.584
     - 0.223
   * - tt
     - 0.75 V
     - 3
     - 3
     - -309.0
     - -3.167
     - 0.704
     - 0.071
   * - tt
     - 0.75 V
     - 4
     - 4
     - 1641.3
     - 18.284
     - 3.666
     - 0.090
   * - tt
     - 0.75 V
     - 5
     - 5
     - 1129.1
     - 12.579
     - 2.613
     - 0.097
   * - tt
     - 0.9 V
     - 1
     - 1
     - -1624.9
     - -18.220
     - 3.749
     - 0.105
   * - tt
     - 0.9 V
     - 2
     - 2
     - 222.0
     - 2.396
     - 0.502
     - 0.223
   * - tt
     - 0.9 V
     - 3
     - 3
     - -285.4
     - -2.675
     - 0.612
     - 0.077
   * - tt
     - 0.9 V
     - 4
     - 4
     - 1645.4
     - 18.571
     - 3.724
     - 0.095
   * - tt
     - 0.9 V
     - 5
     - 5
     - 1109.3
     - 12.509
     - 2.599
     - 0.097

Command::

   signoff sim records/vitsa_records.toml calibration --corner tt --at vrail=0.75,0.9 --samples 5 -j 3

Staircase in range B
--------------------

With gsel at 1 the same deck steps the rail current through 0.3 times range A's currents, from -15 to +150 A in 3 A steps of 2 us with 20 ns edges, with the same ripple on the rail.
The model is fitted in range B, and the settled outputs, the line and the linearity are taken as in range A.
The gain of an ideal channel is 3.2 mV/A, 32 V/V on the 0.1 mOhm shunt.
A run whose gain is not within 10 % of that fails, because it ran in the wrong range or with a dead or swapped output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - Gain, mV/A
     - Line at 0 A, mV
     - Linearity, % of 500 mV
   * - tt
     - 0.75 V
     - 3.18787
     - 2.15e-05
     - 3.1e-06
   * - tt
     - 0.9 V
     - 3.18760
     - 4.39e-05
     - 3.6e-06
   * - ss_cold
     - 0.75 V
     - 3.18851
     - 1.79e-05
     - 1.3e-06
   * - ss_cold
     - 0.9 V
     - 3.18818
     - 3.83e-05
     - 1.2e-06
   * - ff_hot
     - 0.75 V
     - 3.18480
     - 1.71e-05
     - 3e-06
   * - ff_hot
     - 0.9 V
     - 3.18447
     - 4.15e-05
     - 2.7e-06

Command::

   signoff sim records/vitsa_records.toml staircase_b --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 --at gsel=1 -j 3

Noise spectrum in range B
-------------------------

The spectrum record runs again with gsel at 1, with the model fitted in range B.
Both channels must first show a gain at 1 MHz within a factor of two of 32.
Densities are in nV/rtHz.

Model channel:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - Total, uVrms
   * - tt
     - 0.75 V
     - 134.49
     - 43.20
     - 15.63
     - 9.06
     - 8.12
     - 16.29
   * - tt
     - 0.9 V
     - 139.57
     - 44.74
     - 15.94
     - 8.91
     - 7.86
     - 16.35
   * - ss_cold
     - 0.75 V
     - 126.89
     - 40.89
     - 15.12
     - 9.18
     - 8.36
     - 16.08
   * - ss_cold
     - 0.9 V
     - 133.07
     - 42.74
     - 15.44
     - 8.92
     - 7.98
     - 16.06
   * - ff_hot
     - 0.75 V
     - 161.50
     - 51.68
     - 18.17
     - 9.80
     - 8.52
     - 18.37
   * - ff_hot
     - 0.9 V
     - 164.50
     - 52.59
     - 18.34
     - 9.67
     - 8.32
     - 18.39

Transistor channel:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - Total, uVrms
   * - tt
     - 0.75 V
     - 134.49
     - 43.20
     - 15.63
     - 9.07
     - 8.25
     - 16.29
   * - tt
     - 0.9 V
     - 139.59
     - 44.75
     - 15.94
     - 8.91
     - 7.99
     - 16.35
   * - ss_cold
     - 0.75 V
     - 126.89
     - 40.89
     - 15.12
     - 9.19
     - 8.57
     - 16.08
   * - ss_cold
     - 0.9 V
     - 133.09
     - 42.75
     - 15.44
     - 8.92
     - 8.19
     - 16.07
   * - ff_hot
     - 0.75 V
     - 161.50
     - 51.68
     - 18.17
     - 9.80
     - 8.60
     - 18.38
   * - ff_hot
     - 0.9 V
     - 164.51
     - 52.59
     - 18.34
     - 9.67
     - 8.40
     - 18.39

The highest density at 1 MHz is 9.80 nV/rtHz (transistor channel, ff_hot, 0.75 V), within the specification's 20 nV/rtHz.

Command::

   signoff sim records/vitsa_records.toml spectrum_b --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 --at gsel=1 -j 3

Range switch
------------

gsel switches the model channel to range B and back at a steady rail current of 100 A (benches/records_switch.sp), as the sign-off bench rangeswitch does with the transistor channel.
gsel is driven through 1 kOhm with 10 ns edges at 5 and 11 us, and the run ends 6 us after the second edge.
The rail keeps its 20 mVpp of ripple at 1 MHz, because the switch moves the common mode of the OTA inputs and any ripple that the new tap ratio turns differential falls into the band.
The model is fitted in range A, where the run starts from its operating point, and keeps that fit in range B.
Each edge is measured by measure.rangeswitch with the sign-off bench's settings: the output must step by (32 - 10) times the shunt voltage within 3 %, and the switch time is when it last enters a band of 2.5 mV (0.5 % of 500 mV) around its final value, the mean of the last 500 ns before the next edge or the end.
The later edge is held to the 2 us of the sign-off row range_switch.
Steps are in mV and times in us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - Expected step
     - Step to B
     - Step to A
     - To B
     - To A
     - Later
     - Status
   * - tt
     - 0.75 V
     - 220.00
     - 218.90
     - -218.90
     - 0.280
     - 0.085
     - 0.280
     - met
   * - tt
     - 0.9 V
     - 220.00
     - 218.88
     - -218.88
     - 0.277
     - 0.085
     - 0.277
     - met
   * - ss_cold
     - 0.75 V
     - 220.00
     - 218.96
     - -218.96
     - 0.371
     - 0.116
     - 0.371
     - met
   * - ss_cold
     - 0.9 V
     - 220.00
     - 218.93
     - -218.93
     - 0.366
     - 0.115
     - 0.366
     - met
   * - ff_hot
     - 0.75 V
     - 220.00
     - 218.62
     - -218.62
     - 0.207
     - 0.061
     - 0.207
     - met
   * - ff_hot
     - 0.9 V
     - 220.00
     - 218.59
     - -218.59
     - 0.206
     - 0.061
     - 0.206
     - met

Command::

   signoff sim records/vitsa_records.toml switch --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 -j 3
