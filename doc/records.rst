.. This page is written by ``python3 -m measure.records report`` after the runs of ``make records``.
.. Edit measure/records.py or the benches, not this page.

Model records
=============

The records run the fitted OTA model (model/vitsa_ota.va) in the channel, with the feedback network vitsa_fbnet and the 2 pF ADC load, for runs that are too long for CI.
Each run first fits the model to block runs of the transistor channel at its own corner and rail end (measure.modelbench), so no fit is shared between runs.
The transistor runs use the sign-off netlists, vitsa_ota and vitsa_cmfb extracted and vitsa_bias and vitsa_fbnet as schematic.
The records are defined in records/vitsa_records.toml, which includes signoff/vitsa.toml and lies outside signoff/, so CI does not run them.
``make records`` runs the commands given under each record and then writes this page.
The data of every table is kept as CSV files in build/records/CORNER_vrail_V/.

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
     - 0.99879
     - -7.5e-07
     - 3.1e-06
   * - tt
     - 0.9 V
     - 0.99875
     - 5.9e-06
     - 3.1e-06
   * - ss_cold
     - 0.75 V
     - 0.99887
     - -1.45e-06
     - 3.1e-06
   * - ss_cold
     - 0.9 V
     - 0.99883
     - 4.99e-06
     - 3.1e-06
   * - ff_hot
     - 0.75 V
     - 0.99821
     - -3.85e-07
     - 3.1e-06
   * - ff_hot
     - 0.9 V
     - 0.99811
     - 7.91e-06
     - 3.1e-06

Command::

   signoff sim records/vitsa_records.toml staircase --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 -j 2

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
     - 153.68
     - 49.71
     - 18.87
     - 12.03
     - 11.12
     - 20.52
   * - tt
     - 0.9 V
     - 157.48
     - 50.87
     - 19.14
     - 12.02
     - 11.05
     - 20.66
   * - ss_cold
     - 0.75 V
     - 146.68
     - 47.57
     - 18.38
     - 12.06
     - 11.23
     - 20.26
   * - ss_cold
     - 0.9 V
     - 151.07
     - 48.91
     - 18.68
     - 12.03
     - 11.15
     - 20.41
   * - ff_hot
     - 0.75 V
     - 183.76
     - 59.17
     - 21.78
     - 13.10
     - 11.89
     - 23.05
   * - ff_hot
     - 0.9 V
     - 186.07
     - 59.87
     - 21.93
     - 13.06
     - 11.82
     - 23.12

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
     - 153.68
     - 49.71
     - 18.87
     - 12.03
     - 11.18
     - 20.52
   * - tt
     - 0.9 V
     - 157.50
     - 50.87
     - 19.15
     - 12.02
     - 11.11
     - 20.66
   * - ss_cold
     - 0.75 V
     - 146.68
     - 47.57
     - 18.38
     - 12.06
     - 11.33
     - 20.26
   * - ss_cold
     - 0.9 V
     - 151.10
     - 48.92
     - 18.68
     - 12.03
     - 11.25
     - 20.41
   * - ff_hot
     - 0.75 V
     - 183.75
     - 59.17
     - 21.78
     - 13.10
     - 11.92
     - 23.05
   * - ff_hot
     - 0.9 V
     - 186.08
     - 59.87
     - 21.93
     - 13.06
     - 11.85
     - 23.12

Command::

   signoff sim records/vitsa_records.toml spectrum --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 -j 2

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
     - 938.3
     - 10.458
     - 2.106
     - 0.014
   * - tt
     - 0.75 V
     - 2
     - 2
     - 620.1
     - 6.941
     - 1.411
     - 0.230
   * - tt
     - 0.75 V
     - 3
     - 3
     - 1888.6
     - 21.106
     - 4.226
     - 0.049
   * - tt
     - 0.75 V
     - 4
     - 4
     - 691.2
     - 7.266
     - 1.463
     - 0.101
   * - tt
     - 0.75 V
     - 5
     - 5
     - 96.8
     - 1.226
     - 0.248
     - 0.026
   * - tt
     - 0.9 V
     - 1
     - 1
     - 927.5
     - 10.474
     - 2.106
     - 0.011
   * - tt
     - 0.9 V
     - 2
     - 2
     - 608.2
     - 6.946
     - 1.413
     - 0.234
   * - tt
     - 0.9 V
     - 3
     - 3
     - 1892.5
     - 21.487
     - 4.303
     - 0.053
   * - tt
     - 0.9 V
     - 4
     - 4
     - 690.7
     - 6.931
     - 1.397
     - 0.104
   * - tt
     - 0.9 V
     - 5
     - 5
     - 93.9
     - 1.354
     - 0.274
     - 0.030

Command::

   signoff sim records/vitsa_records.toml calibration --corner tt --at vrail=0.75,0.9 --samples 5 -j 2
