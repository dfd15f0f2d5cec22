On the schematic
~~~~~~~~~~~~~~~~

Written by ``make two-tone`` on 2026-12-24 00:45 UTC from commit ``c760eab-dirty``: ``signoff sim signoff/dorq_tank_lna.toml two_tone --corner tt``. The run said: Schematic of dorq_input_pair, dorq_cap_bank, dorq_cross_pair, dorq_tail_dac, dorq_bias.

Tones at 2.39 and 2.4 GHz, equal available power each, at the trim's codes (bank 8, q 15), reltol 1e-4, vntol 10 nV and a 2 ps step. The IIP3 is the mean over the listed powers of the weaker fundamental against the stronger third-order product. The compression point comes from one tone at 2.40 GHz.

.. list-table::
   :header-rows: 1

   * - Mode
     - Powers (dBm a tone)
     - IIP3 (dBm)
     - Spread over powers (dB)
     - Fundamental slope
     - IM3 slope
     - Input 1 dB compression (dBm)
     - Small-signal gain (dB)
   * - selective
     - -50, -45, -40
     - -13.0
     - 0.24
     - 1.00
     - 2.95
     - -20.3
     - 25.6
   * - wide
     - -35, -30, -25
     - 2.7
     - 0.41
     - 1.00
     - 2.92
     - -2.3
     - 18.5

Against the specification's stretch row of -15 dBm in selective mode: **pass** (-13.0 dBm). The stretch row itself is judged on the model.
