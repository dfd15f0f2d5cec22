Written by ``make crossings`` on 2026-12-24 01:44 UTC from commit ``17c875c-dirty``, on the extracted netlists of the drawn cells, with dorq_bias from its schematic: ``signoff sim signoff/crossings/crossings.toml tune ac kick tone dac`` at each crossing, mismatch left out. Each figure is the worst of the row over its modes and bank codes, as signoff's table gives it.

Note added by hand after the run, not by ``make crossings``: this run's port source made its noise at 317 K, not 290 K, so its NF column reads 0.21 to 0.29 dB high. The noise factor for a 290 K source is this run's less 27/290.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest centre (GHz)
     - Highest centre (GHz)
     - Step (MHz)
     - Q ratio
     - Decay
     - Wide gain (dB)
     - S11 wide (dB)
     - NF (dB)
     - Least DAC step (LSB)
   * - ff, 85 C, 1.71 V
     - 2.2741
     - 2.8253
     - 52.296
     - 2.2247
     - 3.0448e-06
     - 18.108
     - -14.727
     - 2.515
     - 0.95062
   * - ff, 85 C, 1.89 V
     - 2.2723
     - 2.8249
     - 52.548
     - 2.2341
     - 3.0102e-06
     - 18.821
     - -16.253
     - 2.318
     - 0.96759
   * - ss, -40 C, 1.89 V
     - 2.0617
     - 2.63
     - 55.714
     - 2.5673
     - 7.8044e-05
     - 17.989
     - -14.798
     - 2.0468
     - 0.98412
   * - tt, -40 C
     - 2.1637
     - 2.7226
     - 53.973
     - 2.6119
     - 0.00018746
     - 18.096
     - -14.711
     - 1.9519
     - 0.9829
   * - tt, 85 C
     - 2.1653
     - 2.7267
     - 54.087
     - 2.2219
     - 3.5686e-06
     - 18.172
     - -15.565
     - 2.5794
     - 0.95828
   * - ss, low passives, -40 C
     - 2.2791
     - 2.8149
     - 50.555
     - 2.5896
     - 0.00019268
     - 17.215
     - -13.846
     - 2.2372
     - 0.98082
   * - ss, low passives, 85 C
     - 2.2812
     - 2.8192
     - 50.658
     - 2.1452
     - 3.5646e-06
     - 17.804
     - -15.785
     - 2.7844
     - 0.93786
   * - ff, high passives, -40 C
     - 2.0566
     - 2.6335
     - 57.239
     - 2.503
     - 0.00010062
     - 19.964
     - -18.734
     - 1.5775
     - 0.98423
   * - ff, high passives, 85 C
     - 2.0568
     - 2.6365
     - 57.433
     - 2.2781
     - 5.2093e-06
     - 18.995
     - -16.051
     - 2.2886
     - 0.96759
   * - tt, iref 10% low
     - 2.1648
     - 2.7252
     - 54.027
     - 2.4356
     - 4.6386e-06
     - 17.817
     - -14.551
     - 2.3919
     - 0.97716
   * - tt, iref 10% high
     - 2.1645
     - 2.7244
     - 54.069
     - 2.5428
     - 1.4936e-05
     - 18.476
     - -15.976
     - 2.2416
     - 0.97063
   * - ss_hot, iref 10% low
     - 2.0641
     - 2.6332
     - 55.581
     - 2.1322
     - 5.8228e-06
     - 17.584
     - -14.827
     - 2.8585
     - 0.95227
   * - ss_hot, iref 10% high
     - 2.0639
     - 2.6326
     - 55.597
     - 2.2363
     - 5.3759e-06
     - 18.309
     - -16.493
     - 2.6651
     - 0.91674
   * - ff_cold, iref 10% low
     - 2.2722
     - 2.8215
     - 52.328
     - 2.6042
     - 0.00012058
     - 19.551
     - -17.964
     - 1.6518
     - 0.98536
   * - ff_cold, iref 10% high
     - 2.2714
     - 2.8205
     - 52.438
     - 2.5762
     - 0.00049042
     - 20.083
     - -19.858
     - 1.5666
     - 0.98305

Every row of the five benches was met at every crossing.
