.. written by scripts/plot_datasheet.py from the CI run of 1794bf8; do not edit

.. list-table:: Timing (macro with the extracted slice; setup and hold from the input register's block bench, schematic)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Setup (ns)
     - Hold (ns)
     - tcq (ns)
     - t_wake (ns)
   * - tt_025C_1v80
     - -0.32
     - 0.38
     - 2.32
     - 35.0
   * - ss_m20C_1v62
     - -0.53
     - 0.63
     - 3.58
     - 38.0
   * - ff_085C_1v98
     - -0.25
     - 0.28
     - 1.77
     - 33.6
   * - fs_m20C_1v62
     - -0.45
     - 0.49
     - 2.84
     - 36.1
   * - sf_085C_1v62
     - -0.36
     - 0.45
     - 2.89
     - 36.4

.. list-table:: Differential at sense enable, worse of rows 0 and 15
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Weak cell, bitlines (mV, extracted slice)
     - Nominal cell, data lines (mV, timer bench)
     - Nominal cell, model (mV)
     - Model error (%)
   * - tt_025C_1v80
     - 454
     - 233
     - 243
     - 3.3
   * - ss_m20C_1v62
     - 390
     - 221
     - 232
     - 2.2
   * - ff_085C_1v98
     - 503
     - 239
     - 251
     - 5.0
   * - fs_m20C_1v62
     - 296
     - 212
     - 219
     - 1.7
   * - sf_085C_1v62
     - 475
     - 220
     - 234
     - 3.8

.. list-table:: Mismatch and noise: transistors from 30 fixed-seed samples where CI runs them, the model at every corner
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Offset sigma, transistors (mV, extracted slice)
     - Offset sigma, model (mV)
     - Replica delay sigma, transistors (ps, timer bench)
     - Replica delay sigma, model (ps)
     - Input noise, .noise estimate (uV rms)
   * - tt_025C_1v80
     - 4.92
     - 5.34
     - not run
     - 5.4
     - 645
   * - ss_m20C_1v62
     - not run
     - 4.84
     - not run
     - 9.2
     - 516
   * - ff_085C_1v98
     - not run
     - 5.83
     - not run
     - 3.2
     - 837
   * - fs_m20C_1v62
     - not run
     - 4.99
     - 9.0
     - 7.5
     - 516
   * - sf_085C_1v62
     - not run
     - 5.56
     - not run
     - 7.4
     - 746

.. list-table:: Supply (macro with the extracted slice)
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - Corner
     - Value
   * - active power, 50 MHz, reads and writes alternating
     - tt_025C_1v80
     - 293 uW
   * - sleep current, controller excluded
     - ff_085C_1v98
     - 28 nA
