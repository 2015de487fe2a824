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

The mismatch, range, power-down, slope and wake benches of the merged design were started at the
crossings at the lowest priority beside the whole CI run and stopped unfinished, to leave the cores to
that run. They are not run yet, so the crossed corners stay an open item.
