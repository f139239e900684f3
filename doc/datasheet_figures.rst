.. written by scripts/plot_datasheet.py from the CI run of 7228a87; do not edit

.. list-table:: Timing (macro with the extracted slice; setup and hold from the input register's block bench, schematic)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Setup (ns)
     - Hold (ns)
     - tcq (ns)
     - t_wake (ns)
   * - tt_025C_1v80
     - -0.12
     - 0.18
     - 2.10
     - 34.7
   * - ss_m20C_1v62
     - -0.22
     - 0.34
     - 3.22
     - 35.9
   * - ff_085C_1v98
     - -0.09
     - 0.13
     - 1.60
     - 33.4
   * - fs_m20C_1v62
     - -0.18
     - 0.23
     - 2.54
     - 36.0
   * - sf_085C_1v62
     - -0.12
     - 0.22
     - 2.63
     - 36.1

.. list-table:: Differential at sense enable, worse of rows 0 and 15
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Weak cell, bitlines (mV, extracted slice)
     - Nominal cell, data lines (mV, timer bench)
     - Nominal cell, model (mV)
     - Model error (%)
   * - tt_025C_1v80
     - 357
     - 233
     - 242
     - 2.6
   * - ss_m20C_1v62
     - 286
     - 208
     - 215
     - 3.5
   * - ff_085C_1v98
     - 409
     - 251
     - 263
     - 5.2
   * - fs_m20C_1v62
     - 236
     - 215
     - 220
     - 2.4
   * - sf_085C_1v62
     - 358
     - 212
     - 223
     - 2.1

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
     - 5.35
     - not run
     - 5.4
     - 683
   * - ss_m20C_1v62
     - not run
     - 4.90
     - not run
     - 9.2
     - 526
   * - ff_085C_1v98
     - not run
     - 5.79
     - not run
     - 3.2
     - 830
   * - fs_m20C_1v62
     - not run
     - 4.99
     - 8.8
     - 7.5
     - 515
   * - sf_085C_1v62
     - not run
     - 5.62
     - not run
     - 7.3
     - 753

.. list-table:: Supply (macro with the extracted slice)
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - Corner
     - Value
   * - active power, 50 MHz, reads and writes alternating
     - tt_025C_1v80
     - 254 uW
   * - sleep current, controller excluded
     - ff_085C_1v98
     - 30 nA
