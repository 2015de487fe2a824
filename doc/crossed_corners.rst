Crossed corners
===============

The locked corners move process, supply and temperature together. The crossings below take the ends of
the specification's ranges against each other, and the kit's passives against its transistors. Each
block's shortest bench is run once at each crossing with ``make crossed`` (``benches/crossed.toml``, which
adds these corners to the macro's configuration), outside CI. The rows are held to the same limits, and a
crossing is not a locked corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda
     - vddd
     - Temperature
     - Passives
   * - ss_cold_hv
     - ss
     - 1.32 V
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 1.08 V
     - 105 C
     - bcs
   * - ss_hot_vddd_hi
     - ss
     - 1.08 V
     - 1.32 V
     - 105 C
     - wcs
   * - ss_cold_vddd_hi
     - ss
     - 1.08 V
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_vddd_lo
     - ff
     - 1.32 V
     - 1.08 V
     - 105 C
     - bcs
   * - ff_cold_vddd_lo
     - ff
     - 1.32 V
     - 1.08 V
     - -40 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - 1.32 V
     - -40 C
     - wcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 1.08 V
     - 105 C
     - bcs

Detector and power-down, first run
----------------------------------

The detector's range bench and the power-down bench were first run at six crossings with the detector as
now built and the pump before its new drivers (``signoff sim`` on the detector's own configuration of
these crossings). Nothing failed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range error (ps, limit 50)
     - Power-down current (uA, limit 2)
   * - ss, -40 C, 1.32 V
     - 5.83
     - 0.030
   * - ff, 105 C, 1.08 V
     - 6.33
     - 1.297
   * - ss, -40 C, vdda 1.08 V, vddd 1.32 V
     - 12.19
     - 0.029
   * - ff, 105 C, vdda 1.32 V, vddd 1.08 V
     - 4.23
     - 1.388
   * - ff, 105 C, 1.32 V, wcs passives
     - 3.79
     - 1.508
   * - ss, -40 C, 1.08 V, bcs passives
     - 11.54
     - 0.029

Every block, merged design
--------------------------

The buffer's phase margin (``bufpm``, limit 55 degrees) was run at all eight crossings and vctrl 0.4, 0.55
and 0.7 V on the merged design (schematic core, commit 60894c8, ``signoff sim benches/crossed.toml``).
Nothing failed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
   * - ss_cold_hv
     - 70.1 to 71.2
   * - ff_hot_lv
     - 71.8 to 76.3
   * - ss_hot_vddd_hi
     - 74.9 to 81.7
   * - ss_cold_vddd_hi
     - 71.7 to 81.8
   * - ff_hot_vddd_lo
     - 70.3 to 72.0
   * - ff_cold_vddd_lo
     - 66.3 to 66.6
   * - ff_cold_wcs
     - 70.1 to 71.0
   * - ss_hot_bcs
     - 72.3 to 80.0

The detector's range, the power-down current (with vddd as the crossing sets it, and again at 1.08 V),
the pump's mismatch (30 samples, mean +-3 sigma, vctrl 0.4 to 0.7 V) and the wake were then run at every
crossing (``signoff sim benches/crossed.toml BENCH --corner CROSSING``, commit fd6f14b, whose cells are
those of 60894c8, so the pump core is the schematic). Nothing failed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range error (ps, limit 50)
     - Power-down (uA, limit 2)
     - Mismatch (%, limit +-4)
     - Wake error (mV, limit 5)
   * - ss_cold_hv
     - 5.85
     - 0.030 / 0.029
     - -2.07 to +2.05
     - 0.228
   * - ff_hot_lv
     - 6.37
     - 1.30 / 1.30
     - -3.34 to -1.46
     - 0.013
   * - ss_hot_vddd_hi
     - 12.52
     - 0.045 / 0.067
     - -3.31 to +1.98
     - 0.258
   * - ss_cold_vddd_hi
     - 12.19
     - 0.030 / 0.029
     - -2.00 to +2.60
     - 0.235
   * - ff_hot_vddd_lo
     - 4.03
     - 1.39 / 1.39
     - -2.79 to -0.95
     - 0.015
   * - ff_cold_vddd_lo
     - 4.42
     - 0.058 / 0.058
     - -2.23 to +1.18
     - 0.010
   * - ff_cold_wcs
     - 4.10
     - 0.060 / 0.058
     - -2.47 to +0.36
     - 0.220
   * - ss_hot_bcs
     - 12.22
     - 0.067 / 0.067
     - -3.69 to +1.87
     - 0.010

The tightest figure is the mismatch at ss_hot_bcs, -3.69% (mean -0.91%, sigma 0.93%), where the locked
ss_hot corner reads -3.31%, so most of it is spread. At ff_hot_lv and ff_hot_vddd_lo the mean itself is
-2.4 and -1.9% (sigma 0.31%), a systematic up/down offset at fast and hot with vdda low, whose cause has
not been traced. On the drawn core's merged extraction (commit 8246b93, same command) ss_hot_bcs reads
-3.89% (sigma 0.97%), 0.11 points inside the limit. Neither crossing is a row of its own, because both
are met, but the margin at ss_hot_bcs is the thinnest of the design.

The wake runs at ss_cold_hv, ss_cold_vddd_hi, ff_cold_vddd_lo and ff_cold_wcs were made later, on commit
8246b93, whose macro simulates the drawn core's merged extraction.
