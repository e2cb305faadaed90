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
Each figure below was made by ``make crossings``, which runs ``signoff sim crossings/vitsa_crossings.toml BENCH --corner CORNER --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 4`` for the benches startup (vitsa_bias), loop (vitsa_ota), cmloop (vitsa_cmfb), transfer (vitsa_fbnet) and margins (every transistor), in both gain ranges.
The run was made on the OTA whose first stage was resized for range B (300 uA tail, a 72 by 0.4 um pair and the cascode bias with no resistor), after the reference and the feedback network were drawn.

Results
-------

Figures are the worse of the two rail ends, except where both are given, as range A / range B.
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
     - 9.28
     - 9.25
     - 9.25
     - 9.48
     - 9.02
   * - startup_off, %
     - at most 1
     - 0.065
     - 0.0002
     - 0.0011
     - 0.0043
     - 0.124
   * - loop_pm, deg
     - at least 55
     - 77.9 / 86.6
     - 79.2 / 86.8
     - 79.0 / 86.7
     - 78.0 / 86.6
     - 80.2 / 87.2
   * - loop crossover at 0.75 V, MHz
     -
     - 9.37 / 3.15
     - 7.01 / 2.35
     - 7.09 / 2.38
     - 8.84 / 2.97
     - 6.65 / 2.23
   * - loop T0, dB
     -
     - 55.8 / 46.1
     - 61.8 / 52.2
     - 62.2 / 52.6
     - 53.2 / 43.5
     - 60.5 / 50.9
   * - cm_pm, deg
     - at least 45
     - 56.8 / 57.0
     - 58.2 / 58.4
     - 58.7 / 58.8
     - 56.2 / 56.3
     - 61.1 / 61.2
   * - vocm step followed, mV of 10
     - within 6 %
     - 9.60 / 9.55
     - 9.59 / 9.52
     - 9.58 / 9.51
     - 9.51 / 9.45
     - 9.62 / 9.56
   * - gain, V/V
     - 9.9 to 10.1 / 31.68 to 32.32
     - 9.978 / 31.782
     - 9.986 / 31.871
     - 9.987 / 31.874
     - 9.971 / 31.721
     - 9.986 / 31.863
   * - output common-mode error, mV
     -
     - 9.28 / 9.89
     - 12.75 / 8.99
     - 15.71 / 17.42
     - 21.86 / 16.79
     - 9.72 / 11.28
   * - saturation margin, mV, range A (0.75 / 0.9 V rail)
     - at least 50 (own row)
     - 44.7 / 48.5
     - 62.7 / 62.7
     - 52.5 / 52.6
     - 36.2 / 36.3
     - 32.4 / 36.3
   * - saturation margin, mV, range B (0.75 / 0.9 V rail)
     - at least 50 (own row)
     - 46.2 / 50.0
     - 62.7 / 62.7
     - 52.5 / 52.6
     - 36.3 / 36.3
     - 33.9 / 37.7

Every block works at every crossing in both ranges, and every figure of a locked row or of range B's rows that these benches measure is met.
The loop and cmloop benches now give figures at ff_low with the rail at 0.9 V, where they refused the point before, because the input pair keeps 79.9 mV (range A) and 64.6 mV (range B) at 0 A, against 38.2 mV in range A before the first stage was resized.
In the margins bench the pair keeps 75.9 and 63.3 mV there at -10 % of full scale.
The crossing with the lowest loop gain is ss_bcs, 53.2 dB in range A and 43.5 dB in range B, where range B's loop-gain error is about -0.67 % and its gain 31.721 V/V.

The own row saturation_margin is met at sf_cold and fs_cold and missed at three crossings.

- At ff_low the sink cascode xm9p keeps 44.7 mV at full scale with the rail at 0.75 V (46.2 mV in range B) and 48.5 mV with the rail at 0.9 V (49.99 mV in range B).
  The pair is no longer the least device there. The d1 window over the sink stack is what the output stage left, as at ff_wcs.
- At ff_wcs, xm9p keeps 32.4 mV at full scale with the rail at 0.75 V (33.9 mV in range B).
  The high-resistance passives lower the reference current, so the driver's VGS and with it d1 sit lower over the sink stack.
- At ss_bcs, xm2 of the reference (xdut.xbias.x2 in the extracted netlist, between pgate and rsrc) keeps 36.2 to 36.3 mV at both rail ends and in both ranges.
  The low-resistance passives raise the reference current against slow transistors, and the reference was not changed.

These misses are listed in signoff/pending (crossings_saturation_margin), as the specification allows for a row missed at a crossing.
Drawing the reference and the network moved the loop's phase margin by 1 to 2 degrees and the start-up times by under 0.05 us, and left the margins within 0.1 mV.
Before the first stage was resized, the same crossings gave 34.2 mV at ff_low (the input pair), 32.6 mV at ff_wcs (xm9p) and 36.4 mV at ss_bcs (xm2) in range A.

Margins after the reference's mirror was widened
------------------------------------------------

The reference's PMOS mirror was widened so that xm2 keeps its margin at ss_bcs (Design notes, "Saturation margin at the crossing corners").
The margins bench alone was run again at the crossings (``signoff sim crossings/vitsa_crossings.toml margins --corner ff_low,ff_wcs,ss_bcs,sf_cold,fs_cold --at vrail=0.75,0.9 --at gsel=0,1 --samples 0 -j 2``), and the other benches of ``make crossings`` were not.
xm2 now keeps 72.9 mV at ss_bcs.
The per-device files of these runs show every device under 50 mV, and not only the least one.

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

sf_cold and fs_cold meet the row (62.7 and 52.5 mV).
At ff_low and ff_wcs the sum of the sink's and the cascode's margins is fixed by d1 and their two VDSsat, so no bias of ncas gives both devices 50 mV there.
The three devices left at ss_bcs and at ff_wcs lie in the sinks, the sink bias, the load cascodes and the error amplifier, which this change did not touch.
