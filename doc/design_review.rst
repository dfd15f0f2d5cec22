Design review
=============

The plan was reviewed once before design work, against the specification and its locked rows, by hand calculation and the kit's model files. The table keeps each serious finding, the fix that was made, and the bench or test that now covers it. Every bench named here runs in ``signoff run`` at every corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the match sized for Cgs alone, the 100 fF pad in shunt between the gate coil and the gate gives Zin near 35 + j37 ohm and S11 near -7.2 dB.
     - Blocks s11_wide and s11_selective
     - The match is sized with Cgs + 2 Cgd + Cpad (gate coil about 10 nH, source coil about 1.1 nH). The 100 fF pad estimates sit in the top level.
     - ``ac`` (rows s11_wide and s11_selective)
   * - DR2
     - At ff_cold (MIM cap low) code 15 reaches only 2.30 to 2.325 GHz, and at ss code 0 only 2.60 to 2.61 GHz.
     - Blocks tune_low and tune_high
     - The typical band is 2.165 to 2.76 GHz, with the step counted with each switch's off-capacitance, and 0.4 pF of the code-0 capacitance is MOS, which does not follow the MIM corner. The bank arithmetic is in the design notes.
     - ``tune`` (rows tune_low, tune_high and tune_step, each mode)
   * - DR3
     - A 120 um MSB switch has 4.7 to 6.6 ohm on, a bank Q of 15 to 21 at ss_hot.
     - Removes tuning and gain margin
     - The MSB switch is 360 um, because Ron W in this kit's models is 0.90 to 1.15 kohm um. Its off-capacitance is counted in DR2, and the bank Q is about 29 at ss_hot.
     - ``tune`` and ``ac`` (wide-mode Q and gain at every corner)
   * - DR4
     - With a constant reference the pair's gm spreads by 1.45 to 1.6 from ss_hot to ff_cold, so r at ss_hot is 0.46 to 0.53 and q_ratio 1.85 to 2.1, with no stability margin at ff_cold.
     - Blocks q_ratio or stability
     - A PTAT reference current, and an 18 um pair in the middle of the window: r at q 15 and 2.4 GHz is 0.58 at ss_hot and 0.67 at ff_cold, and bank code 0 is kicked at every corner.
     - ``ac`` prints ``r_full`` at every corner, row q_ratio, ``kick``
   * - DR5
     - A decay of 0.03 at typical means r near 0.89, and the same design oscillates at ff_cold.
     - Removes stability margin
     - The kick budget is derived from r: below 1e-4 at typical, about 5e-4 at ff_cold and bank code 0.
     - ``kick`` at bank codes 0 and 15 (rows stability and stability_mismatch)
   * - DR6
     - The end-to-end gain includes the input network, so its peak sits 12 to 26 MHz below the tank centre and its Q reads about 3% high.
     - Removes q_ratio and tune margin
     - Centres, loaded Q and the trim come from the differential tank impedance, driven by a test current with the source EMF at zero.
     - ``tune``, the trim in ``ac`` and ``tone``, and the RLC tank test of the measurement package
   * - DR7
     - A DAC mirrored from a 0.15 um replica gives its full scale about 5.6% sigma, shared by every unit, and 24 seeds at ff_cold fail 1 time in 7 to 30.
     - stability_mismatch depends on the seed
     - The DAC has its own long-channel reference diode and L 1 um units. dorq_bias is part of the mismatch run.
     - ``kick`` with 24 mismatch samples at tt and ff_cold (row stability_mismatch)
   * - DR8
     - With the q switches stuck on, or the q bits reversed, every locked row still passes.
     - A fault passes unseen
     - The project's own ``dac`` rows (full scale, monotonic, each step 0.5 to 1.5 LSB) and ``q_ratio_q0`` (1.0 for a working DAC).
     - ``dac`` at every corner, ``ac`` (row q_ratio_q0)
   * - DR9
     - Bank-switched DAC legs wired in reverse order give r of 0.97 at code 3 while codes 0 and 15 look stable.
     - A fault passes unseen
     - The first cut has no bank-switched legs, so r rises with frequency and bank code 0 is the worst case.
     - ``kick`` at bank codes 0 and 15. A row on the tail current against the bank code comes with the legs, if they are ever added.

The review also checked four smaller points. The per-run model loading cost was measured (see the README). The trim is one routine of the measurement package rather than a ``.control`` search. Power is taken from the IP's own supply source, with the mixer load and the reference on a second bench source. The mode pin, an open iref and headroom at ss_cold were held after checking, and the first two are shown by the ``open_mode`` and ``idle`` benches.
