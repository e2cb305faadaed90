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
     - 9.29
     - 9.27
     - 9.26
     - 9.47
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
     - 85.0
     - 85.3
     - 85.3
     - 85.1
     - 86.0
   * - loop crossover, MHz
     -
     - 7.20
     - 5.38
     - 5.43
     - 6.82
     - 5.09
   * - loop T0, dB
     -
     - 55.9
     - 62.5
     - 62.8
     - 57.7
     - 58.3
   * - cm_pm, deg
     - at least 45
     - 60.5
     - 61.0
     - 61.6
     - 60.5
     - 64.2
   * - vocm step followed, mV of 10
     - within 6 %
     - 9.59
     - 9.56
     - 9.56
     - 9.48
     - 9.60
   * - gain, V/V
     - 9.9 to 10.1
     - 9.977
     - 9.987
     - 9.987
     - 9.980
     - 9.983
   * - output common-mode error, mV
     -
     - 8.76
     - 6.73
     - 12.28
     - 9.72
     - 10.76
   * - saturation margin, mV (0.75 / 0.9 V rail)
     - at least 50 (own row)
     - 12.7 / 4.3
     - 19.1 / 19.1
     - 17.6 / 17.6
     - 11.3 / 1.4
     - 27.4 / 26.0

Every block works at every crossing, and every locked row that these benches measure is met.
The crossings with the lowest loop gain are those with fast or hot transistors at 1.08 V (55.9 dB at ff_low), still far above what the gain row needs.

The own row saturation_margin is missed at every crossing, as it is at the locked corners.
The least margin at ss_bcs and at ff_low (0.9 V rail) is the second-stage PMOS xm6p at 500 A of rail current (1.4 and 4.3 mV), the same device and mechanism as at fs_hot, where the row stands open in signoff/pending after three recorded attempts.
These two crossing figures are listed there too.
