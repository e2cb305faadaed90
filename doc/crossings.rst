Crossing corners
================

The five locked corners pair slow transistors with low supply and fast transistors with high supply, and the passives follow the transistors.
Before we counted the corners as closed, we ran each block's shortest bench once at the crossings that the specification's ranges allow.
All runs use the drawn core, extracted (vitsa_ota and vitsa_cmfb), with the reference and the feedback network as schematic, at both rail ends.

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
Each figure below was made by ``make crossings``, which runs ``signoff sim crossings/vitsa_crossings.toml BENCH --corner CORNER --samples 0`` for the benches startup (vitsa_bias), loop (vitsa_ota), cmloop (vitsa_cmfb), transfer (vitsa_fbnet) and margins (every transistor).

Results
-------

Figures are the worse of the two rail ends, except where both are given.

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
     - 9.30
     - 9.29
     - 9.28
     - 9.49
     - 9.04
   * - startup_off, %
     - at most 1
     - 0.065
     - 0.0002
     - 0.0011
     - 0.0043
     - 0.124
   * - loop_pm, deg
     - at least 55
     - 82.6 (0.75 V only)
     - 83.4
     - 83.2
     - 82.7
     - 84.1
   * - loop crossover, MHz
     -
     - 7.15
     - 5.35
     - 5.42
     - 6.71
     - 5.03
   * - loop T0, dB
     -
     - 55.1
     - 60.7
     - 61.0
     - 52.2
     - 58.8
   * - cm_pm, deg
     - at least 45
     - 57.8 (0.75 V only)
     - 59.4
     - 59.8
     - 57.3
     - 61.9
   * - vocm step followed, mV of 10
     - within 6 %
     - 9.60
     - 9.56
     - 9.57
     - 9.48
     - 9.60
   * - gain, V/V
     - 9.9 to 10.1
     - 9.974
     - 9.985
     - 9.986
     - 9.968
     - 9.983
   * - output common-mode error, mV
     -
     - 11.57
     - 9.08
     - 9.61
     - 15.52
     - 10.36
   * - saturation margin, mV (0.75 / 0.9 V rail)
     - at least 50 (own row)
     - 44.9 / 34.2
     - 63.6 / 63.6
     - 52.5 / 52.6
     - 36.4 / 36.4
     - 32.6 / 36.9

Every block works at every crossing.
The loop and cmloop benches refuse ff_low with the rail at 0.9 V, because the input pair keeps only 38.2 mV of saturation margin there at 0 A, under the 50 mV that their operating-point check asserts, so loop_pm and cm_pm have no figure at that one point.
Every other figure of a locked row that these benches measure is met.
The crossing with the lowest loop gain is ss_bcs (52.2 dB), still far above what the gain row needs.

The own row saturation_margin is met at sf_cold and fs_cold and missed at three crossings.

- At ff_low with the rail at 0.9 V, the input pair xm1n keeps 34.2 mV (at -50 A).
  The fold-source cascode bias drops more across its resistor at the fast corner's high bias current, which lowers the fold nodes at 1.08 V, and the high rail raises the pair's common mode.
- At ff_wcs, the NMOS cascode xm9p keeps 32.6 mV at 500 A with the rail at 0.75 V.
  The high-resistance passives lower the reference current, so the driver's VGS and with it d1 sit lower over the sink stack.
- At ss_bcs, xm2 of the reference keeps 36.4 mV and the tail 41.4 mV, at both rail ends.
  The low-resistance passives raise the reference current against slow transistors, and neither block was changed with the output stage.

The figures of the extracted core equal those of the schematic margins sweep at the same crossings (``signoff sim crossings/vitsa_crossings.toml margins --schematic``) to 0.1 mV.
These misses are listed in signoff/pending (crossings_saturation_margin).
Before the output stage was changed, the same crossings gave 1.4 to 27.4 mV, with the PMOS driver xm6p the worst device at ss_bcs and ff_low.
