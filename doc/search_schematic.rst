On the schematic
~~~~~~~~~~~~~~~~

Written by ``make search``, whose run finished on 2026-12-24 19:51 UTC: ``signoff sim signoff/dorq_tank_lna.toml search --corner tt``. The run said: Schematic of dorq_input_pair, dorq_cap_bank, dorq_cross_pair, dorq_tail_dac, dorq_bias and 3 more.

The loop (``rtl/dorq_q_cal.sv`` in Icarus under ``d_cosim``, 100 MHz clock, cal_start low, rst_n released at 20 ns) drives the q and replica_en pins of the transistor replica in ``benches/replica_fixture.spice``, and the detector's flag reaches its osc input through an adc_bridge. The replica is seeded with its own thermal noise current from ``.noise`` one code below its onset (a seeded gaussian sample every 50 ps, interpolated linearly), trapezoidal at 20 ps at most. The search time runs from reset release to done. The swing is the replica's peak differential envelope from 50 to 90 ns after done, and the flag its highest level from 50 ns after done to the end of the run. The two runs took 19 minutes side by side on two cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bank code
     - Held code
     - no_onset
     - Trim's code
     - Search time (us)
     - Swing after done (mV)
     - Flag after done (V)
     - Commit
     - Netlists
   * - tt
     - 10
     - 15
     - 0
     - 15
     - 40.97
     - 0.322
     - 0.000
     - ``c16cabe-dirty``
     - schematic
   * - tt
     - 0
     - 12
     - 0
     - 12
     - 33.29
     - 0.336
     - 0.000
     - ``c16cabe-dirty``
     - schematic
