Crossing corners
================

The five locked corners pair slow transistors with low supply and fast transistors with high supply, and the passives follow the transistors.
Before we counted the corners as closed, we ran each block's shortest bench once at the crossings that the specification's ranges allow.
All runs use the drawn channel, with every block extracted from its layout, at both rail ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - sf_cold
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - fs_cold
     - fs
     - 1.08 V
     - 0 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs, against slow transistors
   * - ff_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs, against fast transistors

The corners are defined in crossings/vitsa_crossings.toml, which includes signoff/vitsa.toml, so the benches, the netlists and the locked rows are the sign-off's own.
The file lies outside signoff/ so that CI does not run it.
Each figure below was made by one run of ``make crossings``, which runs ``signoff sim crossings/vitsa_crossings.toml BENCH --corner CORNER --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 4`` for the benches startup (vitsa_bias), loop (vitsa_ota), cmloop (vitsa_cmfb), transfer (vitsa_fbnet) and margins (every transistor), in both gain ranges.
The margins bench takes every device at -10, 0 and 100 % of the range's full scale (-50, 0 and 500 A in range A, -15.6, 0 and 156 A in range B).
The run was made on the channel with the Miller capacitors split for range B and the reference's wider PMOS mirror, every block extracted from its layout (Design notes, sections "Range B's gain-bandwidth" and "Saturation margin at the crossing corners").

Results
-------

Figures are the worse of the two rail ends, except where both are given, and are given as range A / range B.
The start-up rows do not depend on the range and gave the same figures in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_low
     - sf_cold
     - fs_cold
     - ss_bcs
     - ff_wcs
   * - startup, us
     - at most 20
     - 9.24
     - 9.21
     - 9.21
     - 9.39
     - 8.97
   * - startup_off, %
     - at most 1
     - 0.066
     - 0.0002
     - 0.0011
     - 0.0043
     - 0.125
   * - loop_pm, deg
     - at least 55
     - 78.0 / 80.3
     - 79.5 / 80.8
     - 79.0 / 80.7
     - 78.8 / 80.1
     - 80.2 / 81.3
   * - loop crossover at 0.75 V, MHz
     -
     - 9.34 / 4.84
     - 6.98 / 3.64
     - 7.06 / 3.68
     - 8.82 / 4.54
     - 6.62 / 3.45
   * - loop T0 at 0.9 V, dB
     -
     - 55.8 / 46.1
     - 61.8 / 52.2
     - 62.2 / 52.6
     - 53.1 / 43.5
     - 60.5 / 50.9
   * - cm_pm, deg
     - at least 45
     - 57.1 / 57.2
     - 58.8 / 58.9
     - 58.8 / 59.0
     - 57.7 / 57.8
     - 61.2 / 61.3
   * - gain, V/V
     - 9.9 to 10.1 / 31.68 to 32.32
     - 9.977 / 31.781
     - 9.986 / 31.871
     - 9.987 / 31.874
     - 9.971 / 31.720
     - 9.985 / 31.863
   * - output common-mode error, mV
     -
     - 9.31 / 9.86
     - 12.74 / 9.00
     - 15.71 / 17.43
     - 21.93 / 16.85
     - 9.73 / 11.28
   * - saturation margin, mV, range A (0.75 / 0.9 V rail)
     - at least 50 (own row)
     - 44.8 / 48.6
     - 62.7 / 62.7
     - 52.5 / 52.6
     - 38.7 / 42.7
     - 32.4 / 36.2
   * - saturation margin, mV, range B (0.75 / 0.9 V rail)
     - at least 50 (own row)
     - 46.3 / 50.1
     - 62.7 / 62.7
     - 52.5 / 52.6
     - 40.6 / 43.2
     - 33.9 / 37.7

Every block works at every crossing in both ranges, and every figure of a locked row or of range B's rows that these benches measure is met.
Range B's loop now crosses over at 3.4 to 4.8 MHz at the crossings, against 2.2 to 3.2 MHz before the Miller capacitors were split, with 80 to 81 degrees of margin.
The crossing with the lowest loop gain is ss_bcs, 53.1 dB in range A and 43.5 dB in range B, where range B's gain is 31.720 V/V.

The own row saturation_margin is met at sf_cold and fs_cold and missed at three crossings.
The margins check names only the least device, so every device under 50 mV was read from the per-device files of the margins bench (Design notes, section "Saturation margin at the crossing corners").

.. list-table:: Devices under 50 mV, range A / range B, 0.75 V / 0.9 V rail
   :header-rows: 1

   * - Corner
     - Device
     - Range A
     - Range B
   * - ff_low
     - sink cascode xm9p, full scale
     - 44.8 / 48.6 mV
     - 46.3 / 50.1 mV
   * - ff_wcs
     - sink cascode xm9p, full scale
     - 32.4 / 36.2 mV
     - 33.9 / 37.7 mV
   * - ff_wcs
     - sinks xm8p and xm8n
     - 44.1 / 44.3 mV
     - 44.2 / 44.3 mV
   * - ff_wcs
     - sink-bias diode xmnsink
     - 46.8 / 46.8 mV
     - 46.8 / 46.8 mV
   * - ss_bcs
     - error amplifier's tail in vitsa_cmfb, full scale
     - 38.7 / 44.8 mV
     - 40.6 / 46.8 mV
   * - ss_bcs
     - load cascode xm5n, full scale
     - 45.7 / 42.8 mV
     - 46.1 / 43.2 mV

- At ff_low and ff_wcs the sink xm8 and the cascode xm9 share the first-stage output d1, the driver's VGS, so their two margins add up to d1 less both VDSsat whatever the cascode's gate ncas is.
  That sum leaves each device 48.0 mV at best at ff_low and 38.6 mV at ff_wcs, where the high-resistance passives lower the reference current and with it the driver's VGS.
  ncas already sits within 2 to 8 mV of d1 at the ff corners, and three replicas of the driver in its place each did worse.
- At ss_bcs xm2 of the reference, the least device before, now keeps 72.9 mV after its PMOS mirror was widened, and the error amplifier's tail and the load cascode xm5n are left short.
  Both were short before by about the same figures (39.0 and 43.4 mV), hidden behind xm2.

These misses are listed in signoff/pending (crossings_saturation_margin), as the specification allows for a row missed at a crossing, after the three recorded attempts on the cascode's bias.
Before this step the same crossings gave 44.7 mV at ff_low and 32.4 mV at ff_wcs (xm9p) and 36.2 mV at ss_bcs (xm2) in range A.
