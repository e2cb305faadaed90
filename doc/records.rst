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
     - 0.99856
     - -6.74e-07
     - 3.1e-06
   * - tt
     - 0.9 V
     - 0.99855
     - 6.22e-06
     - 3.2e-06
   * - ss_cold
     - 0.75 V
     - 0.99865
     - -1.34e-06
     - 3.1e-06
   * - ss_cold
     - 0.9 V
     - 0.99863
     - 4.99e-06
     - 3.1e-06
   * - ff_hot
     - 0.75 V
     - 0.99816
     - -1.17e-07
     - 3.1e-06
   * - ff_hot
     - 0.9 V
     - 0.99813
     - 7.49e-06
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
     - 152.37
     - 49.32
     - 18.81
     - 12.08
     - 11.19
     - 20.53
   * - tt
     - 0.9 V
     - 156.26
     - 50.50
     - 19.08
     - 12.06
     - 11.11
     - 20.66
   * - ss_cold
     - 0.75 V
     - 144.19
     - 46.82
     - 18.22
     - 12.08
     - 11.29
     - 20.19
   * - ss_cold
     - 0.9 V
     - 148.88
     - 48.24
     - 18.53
     - 12.05
     - 11.19
     - 20.34
   * - ff_hot
     - 0.75 V
     - 183.02
     - 58.95
     - 21.75
     - 13.15
     - 11.96
     - 23.08
   * - ff_hot
     - 0.9 V
     - 185.15
     - 59.60
     - 21.89
     - 13.10
     - 11.87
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
     - 152.37
     - 49.32
     - 18.81
     - 12.09
     - 11.36
     - 20.53
   * - tt
     - 0.9 V
     - 156.29
     - 50.51
     - 19.08
     - 12.06
     - 11.28
     - 20.66
   * - ss_cold
     - 0.75 V
     - 144.19
     - 46.82
     - 18.22
     - 12.09
     - 11.58
     - 20.19
   * - ss_cold
     - 0.9 V
     - 148.91
     - 48.25
     - 18.53
     - 12.05
     - 11.46
     - 20.34
   * - ff_hot
     - 0.75 V
     - 183.01
     - 58.95
     - 21.75
     - 13.16
     - 12.07
     - 23.08
   * - ff_hot
     - 0.9 V
     - 185.17
     - 59.60
     - 21.89
     - 13.11
     - 11.98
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
     - 36.3
     - 0.535
     - 0.108
     - 0.008
   * - tt
     - 0.75 V
     - 2
     - 2
     - 285.8
     - 3.272
     - 0.679
     - 0.246
   * - tt
     - 0.75 V
     - 3
     - 3
     - 615.7
     - 7.107
     - 1.429
     - 0.075
   * - tt
     - 0.75 V
     - 4
     - 4
     - 155.5
     - 1.380
     - 0.289
     - 0.128
   * - tt
     - 0.75 V
     - 5
     - 5
     - -240.8
     - -2.487
     - 0.545
     - 0.048
   * - tt
     - 0.9 V
     - 1
     - 1
     - 30.4
     - 0.604
     - 0.122
     - 0.008
   * - tt
     - 0.9 V
     - 2
     - 2
     - 288.0
     - 3.431
     - 0.711
     - 0.248
   * - tt
     - 0.9 V
     - 3
     - 3
     - 610.5
     - 7.387
     - 1.485
     - 0.077
   * - tt
     - 0.9 V
     - 4
     - 4
     - 139.2
     - 0.872
     - 0.187
     - 0.128
   * - tt
     - 0.9 V
     - 5
     - 5
     - -238.3
     - -2.298
     - 0.510
     - 0.051

Command::

   signoff sim records/vitsa_records.toml calibration --corner tt --at vrail=0.75,0.9 --samples 5 -j 2
