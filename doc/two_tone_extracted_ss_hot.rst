On the extracted netlists, ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written by ``make two-tone``, whose run finished on 2026-12-24 13:07 UTC from commit ``79103e1-dirty``: ``signoff sim signoff/dorq_tank_lna.toml two_tone --corner ss_hot``. The run said: Configured netlists.

Tones at 2.39 and 2.4 GHz, equal available power each, at the trim's codes (bank 5, q 15), reltol 1e-4, vntol 10 nV and a 2 ps step. The IIP3 is the mean over the listed powers of the weaker fundamental against the stronger third-order product. The compression point comes from one tone at 2.40 GHz, at the default tolerances.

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
     - -9.6
     - 0.16
     - 1.00
     - 2.97
     - -17.1
     - 24.6
   * - wide
     - -35, -30, -25
     - 2.7
     - 0.90
     - 1.00
     - 2.82
     - -3.4
     - 18.1

Against the specification's stretch row of -15 dBm in selective mode: **pass** (-9.6 dBm). The stretch row itself is judged on the model.
