Written by ``make crossings`` on 2026-12-24 00:45 UTC from commit ``c760eab-dirty``, on the schematic netlists: ``signoff sim signoff/crossings/crossings.toml tune ac kick tone dac`` at each crossing, mismatch left out. Each figure is the worst of the row over its modes and bank codes, as signoff's table gives it.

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
     - 2.2818
     - 2.8623
     - 55.884
     - 2.1723
     - 3.6674e-06
     - 18.366
     - -19.009
     - 2.4531
     - 0.94983
   * - ff, 85 C, 1.89 V
     - 2.2801
     - 2.862
     - 56.164
     - 2.1839
     - 3.6119e-06
     - 19.061
     - -22.453
     - 2.2748
     - 0.96721
   * - ss, -40 C, 1.89 V
     - 2.0544
     - 2.634
     - 57.318
     - 2.5808
     - 3.4732e-05
     - 18.447
     - -20.242
     - 1.9334
     - 0.98331
   * - tt, -40 C
     - 2.163
     - 2.7418
     - 56.568
     - 2.5015
     - 6.7505e-05
     - 18.41
     - -19.327
     - 1.8776
     - 0.98239
   * - tt, 85 C
     - 2.1645
     - 2.7458
     - 56.657
     - 2.1582
     - 4.3486e-06
     - 18.483
     - -20.817
     - 2.4842
     - 0.95633
   * - ss, low passives, -40 C
     - 2.2868
     - 2.8503
     - 53.885
     - 2.5201
     - 7.946e-05
     - 17.77
     - -18.19
     - 2.0879
     - 0.97966
   * - ss, low passives, 85 C
     - 2.2887
     - 2.8546
     - 53.964
     - 2.1017
     - 3.1806e-06
     - 18.253
     - -21.392
     - 2.6351
     - 0.93076
   * - ff, high passives, -40 C
     - 2.0499
     - 2.6382
     - 58.872
     - 2.5096
     - 3.8141e-05
     - 20.007
     - -28.456
     - 1.5797
     - 0.98412
   * - ff, high passives, 85 C
     - 2.0501
     - 2.6409
     - 59.063
     - 2.2116
     - 4.8284e-06
     - 19.181
     - -22.407
     - 2.2454
     - 0.96721
   * - tt, iref 10% low
     - 2.1641
     - 2.7444
     - 56.62
     - 2.3482
     - 3.6096e-06
     - 18.15
     - -18.844
     - 2.2944
     - 0.97644
   * - tt, iref 10% high
     - 2.1637
     - 2.7436
     - 56.649
     - 2.5002
     - 5.8534e-06
     - 18.768
     - -21.91
     - 2.1693
     - 0.96949
   * - ss_hot, iref 10% low
     - 2.0566
     - 2.637
     - 57.134
     - 2.0768
     - 6.1637e-06
     - 18.028
     - -19.441
     - 2.6926
     - 0.94781
   * - ss_hot, iref 10% high
     - 2.0564
     - 2.6364
     - 57.138
     - 2.1679
     - 5.7242e-06
     - 18.688
     - -23.191
     - 2.5297
     - 0.90515
   * - ff_cold, iref 10% low
     - 2.2802
     - 2.8587
     - 55.938
     - 2.5946
     - 3.978e-05
     - 19.652
     - -25.215
     - 1.6501
     - 0.98527
   * - ff_cold, iref 10% high
     - 2.2795
     - 2.8576
     - 56.032
     - 2.5968
     - 0.00016567
     - 20.171
     - -33.075
     - 1.5706
     - 0.98292

Every row of the five benches was met at every crossing.
