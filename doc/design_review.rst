Design review
=============

The plan was reviewed once before design work, against the specification and its locked rows, by hand calculation and the kit's model files, and again after the first cut had run in CI, on its netlists, benches and waveforms and on the plan's later stages. Two more rounds followed, after the drawn core and the model (DR21 to DR31) and after the linearity stage with the replica's plan (DR32 to DR41). The table keeps each serious finding, the fix that was made, and the bench or test that now covers it. Every bench named here runs in ``signoff run`` at every corner unless the row says otherwise.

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

   * - DR13
     - An AC current into the IP's vdd behind the 1 nH bond wire, at tt, bank 8, q 14, meets 75 ohm at 2.29 GHz, a Q near 5, inside the band, where a common-mode current moves both cascode gates.
     - Removes margin
     - 25 pF of nfet_01v8 gate capacitance (750 um x 4 um) behind an 8 ohm res_generic_po sits beside the 1.8 pF MIM at the centre tap. The peak moves to 1.1 to 1.5 GHz at 9.3 to 10.2 ohm (schematic), the band sees at most 8.8 ohm and the ring-down after a common-mode pulse falls below 0.043 of its peak from 1 ns on, extracted.
     - ``supply`` (rows supply_impedance and supply_ring)
   * - DR14
     - On the first cut's schematic the band edges had 28 MHz to spare and the step 3.7 MHz, and two crossings were tighter still; wiring on the switch nodes narrows each bit's swing.
     - Blocks tune_low, tune_high or tune_step once drawn
     - The bank's switch nodes are joined on short metal4 bridges at each unit. After extraction the fixed MIM went from 20 x 12.8 um to 20 x 10.6 um a half and the unit MIM from 8.75 to 8.8 um, which re-centred the band on the extracted tank. The crossing table is recorded on the schematic and on the extracted netlists.
     - ``tune`` on the extracted bank (rows tune_low, tune_high, tune_step), ``make crossings``
   * - DR15
     - Every pin of every leaf schematic was joined by a label, and one generator held the sizes of all five cells.
     - Style
     - The input pair, the cross pair and the bias are drawn by hand with wires, each size and its reason beside its device. The bank and the DAC are typed out, wired, by scripts of their own beside their schematics. The generator of all five is gone.
     - ``make netlist``, and the LVS of each drawn cell against these netlists
   * - DR16
     - The first cut's transistor two-tone at tt gives -20.2 dBm in selective mode, 5 dB short of the stretch row, because the cross pair's cubic term sets the selective-mode linearity.
     - Removes the stretch row
     - The cross pair is 20 um at L 0.3 um with a 3.4 mA DAC full scale (units 46 um x 1 um), about twice the first cut's overdrive. The transistor two-tone at tt gives -13.0 dBm in selective mode on the schematic and -13.2 dBm extracted, within 13.2 mW, with r at q 15 of 0.818 at ff_cold and bank code 0, extracted. The attempts are in the design notes.
     - ``make two-tone`` (records outside CI, at each corner), ``model`` (the stretch row iip3 at each corner, row model_iip3_gap at tt), ``ac`` (``r_full``, ``r_full_b0``, row q_ratio), ``kick`` with mismatch
   * - DR17
     - A model fitted on small-signal benches alone reads the IIP3 up to 20 dB high, and a signed agreement of -2.5 dB would pass a maximum of 1.0.
     - A fault passes unseen
     - The model bench sweeps the cross pair's differential current to 0.6 V across the tank at the trimmed q code, and its cubic over linear coefficient sets the model's cubic term. ``agree_db`` is printed as a magnitude. At tt the bench also runs a transistor two-tone at -45 dBm a tone beside the model's two-tone, and the recorded transistor two-tone of ``make two-tone`` stands beside both in the design notes.
     - ``model`` (rows model_agreement, the stretch row iip3, and model_iip3_gap at tt)
   * - DR18
     - Two benches for one locked bench name leave one loop row without a figure.
     - Blocks loop_reset
     - One ``loop`` bench runs the self-checking bench and the reset test (on the RTL and on Yosys's gate-level netlist) and prints both counts.
     - ``loop`` (rows loop_bench and loop_reset), the planted fault ``q_cal_hold_past_onset``
   * - DR19
     - With the loop's code bus reversed, the search holds code 12 where the onset is 9, and every locked row still passes.
     - A fault passes unseen
     - At tt the model bench runs the loop in Icarus under ``d_cosim`` against the model as the replica, its code bus wired to the replica's q0 to q3 by pin name, at the trimmed bank code and at bank code 0, and prints the code on the replica's pins beside the trim's. With the bus reversed in that deck, the loop held 12 at bank code 0 where the trim gives 9.
     - ``model`` at tt (row loop_model_code)
   * - DR20
     - Bank-switched DAC legs would make the kick run all 16 bank codes, about 56 CPU minutes.
     - Against the CI time budget
     - No bank-switched legs are used. r rises with frequency, so bank code 0 at q 15 is the worst case, and ``ac`` prints it as ``r_full_b0``.
     - ``kick`` at bank codes 0 and 15, ``ac`` (``r_full_b0``)

   * - DR21
     - A clean-clone ``.ci/run`` took 59 min 46 s in review, 3450 s of it the amplifier's rows: the trim's 32 sweeps of 2001 points ran in ``ac``, ``tone`` and ``model`` at every corner, and each extracted ``kick`` run stepped at 4 ps.
     - Against the CI time budget
     - The trim and ``tune`` find each peak with a 101-point sweep and then sweep a window about it, set the codes on the drivers rather than by a reset that parses the extracted netlist again, and the transients step as coarsely as the tank allows with the trapezoidal method (``kick`` 8 ps, ``tone`` 6 ps, the model bench's transistor two-tone 4 ps). The trim's centres and Q moved by under 1 kHz and 0.01%. The measured wall time is in the README.
     - The clean-clone ``.ci/run`` (README, Cost)
   * - DR22
     - The model's agreement restates its own fit, because its tank and g(q) come from the whole amplifier's sweeps at the compared codes.
     - A fault passes unseen
     - Open: the model is to be fitted from benches of each part alone.
     - Open
   * - DR23
     - Nothing turned the replica off after the search, an oscillator beside the LNA.
     - Removes margin
     - The loop drives replica_en, high from reset release or cal_start until done; it enables the replica's DAC and the detector. After done the replica's swing falls to 0.27 mV 50 to 90 ns later at tt (``signoff sim``, detector from its schematic).
     - ``replica`` at every corner (row replica_quiet), ``loop`` (replica_en checked on every clock)
   * - DR24
     - The selective-mode IIP3 missed -15 dBm at ss_cold (-16.4 dBm, q 11) and ff_cold (-21.3 dBm, q 10), because at the cold corners the trim reached its ratio with fewer tail units and the pair ran at a low overdrive.
     - Removes the stretch row
     - The cross pair is sliced, one slice on each q bit's tail, so every slice runs at the full-scale density; the trim aims at a Q ratio of 2.2; M1's replica follows M1's drain voltage. The screening table and the attempts are in the design notes.
     - ``model`` (stretch row iip3 at every corner, row model_iip3_gap at tt), ``make two-tone`` at the four corners
   * - DR25
     - The loop's run against the model at the trimmed bank ended on its no-onset fallback, and counted as agreement.
     - A fault passes unseen
     - Open for the model's replica, which the next stage fits from the transistor replica. With the settle count at 256 clocks the run against the model holds the trim's code at bank codes 8 and 0 at tt without the fallback (loop_no_onset 0 in both). In transistors, the held code is predicted from the AC at bank codes 0, trimmed and 15, and a code with no onset is printed as such.
     - ``model`` at tt (row loop_model_code, loop_no_onset printed), ``onset`` (row replica_held)
   * - DR26
     - dorq_bias was the last leaf simulated from its schematic.
     - Every whole-amplifier row stays on the schematic
     - dorq_bias is drawn in Magic (mirrors in rows with dummies, the two feed resistors as one array with dummy bars) with its own configuration, and the amplifier's configuration simulates its extraction. The extracted feeds make their full 4kTR noise (``bias_feed_noise``, ratio 1.000 at three corners), and the NF moved by 0.01 dB.
     - ``signoff/dorq_bias.toml`` (DRC, LVS, row bias_m1_current), every row of the amplifier
   * - DR27
     - The 64-clock settle was shorter than the replica's growth near onset.
     - A fault passes unseen
     - The settle count is 256 clocks. The flag time at each onset is computed from the AC (r - 1 and the capacitance at the onset code, the noise one code below from ``.noise``, the detector's threshold), and where it exceeds the settle count the search holds the next code, which must still lie within one code of the trim's. The loop's testbench gives its behavioural replica a flag delay that grows as r approaches 1.
     - ``onset`` at every corner (row replica_held, flag times printed), ``loop`` (row loop_bench)
   * - DR28
     - Slices at full-scale density alone were estimated to gain 2 to 3 dB at ff_cold.
     - Removes the stretch row
     - Screened on the schematic: slices alone gained 2.6 dB at ff_cold and lost 0.8 dB at ss_cold, where the coarser top step made the trim overshoot. The trim's target of 2.2 and the replica's drain voltage close the rest.
     - ``model`` at every corner, the screening table in the design notes
   * - DR29
     - More tail current at the same g leaves the DAC's sinks no headroom at ss_hot.
     - Removes q_ratio margin
     - No extra current: at 15% and 30% more current the sink's drain fell to 5 mV above and 40 mV below its saturation voltage at ss_hot, and r at ss_hot to 0.47 and 0.45. A row of the project's own holds the headroom.
     - ``headroom`` at every corner (row tail_headroom)
   * - DR30
     - A 5/3 replica could not be built from the main cells' units at integer ratios.
     - Removes margin
     - The replica is the main tank at 6/11 of its admittance with second, unchanged instances of the cross pair and the DAC, so no unit ratio is needed. The ratio's systematic error lay within -2.2 and +3.6% over tt, ss_hot and ff_cold at bank codes 0, trimmed and 15 in the design runs.
     - ``onset`` at every corner (row replica_onset, ratio_error_pct printed)
   * - DR31
     - The locked mismatch row and replica transients of settle length would be the longest runs in CI.
     - Against the CI time budget
     - The kick steps at 8 ps. The replica's transients run on the replica alone, save only the nodes they read, hold the noise 50 ps a sample and last a few growth or decay times, not a settle count. The whole search on transistors runs outside CI.
     - The clean-clone ``.ci/run`` (README, Cost), ``make search``
   * - DR32
     - A 5/3 replica starts one to two codes above the trim's code once the trim aims at 2.2.
     - The onset lands one to two codes late
     - The replica is built at 11/6: a 3.667 nH coil model and dorq_replica_bank at 6/11.
     - ``onset`` at every corner (row replica_onset)
   * - DR33
     - The model's k3 comes from a DC sweep, and its IIP3 reads 2.6 and 2.8 dB high at ss_hot and ff_cold.
     - The model's linearity can't be trusted where the stretch row is tightest
     - Open: k3 at the carrier comes with the model fitted from cell benches.
     - Open (``signoff/pending``: two_tone_ss_hot, two_tone_ff_cold)
   * - DR34
     - The crossing table and three datasheet curves describe the earlier design.
     - A figure names a run that no longer describes the IP
     - Open: the crossings and the curves are run again with the replica in the next stage.
     - Open (``signoff/pending``: crossings)
   * - DR35
     - The bank and DAC schematics were typed out by a Python schematic writer.
     - Against the house style
     - Both are drawn by hand in xschem with one bus-indexed instance a bit, and so is the replica bank; the writer is removed. The redrawn netlists hold the same 65 and 25 devices with the same sizes and nets, and both cells pass LVS against their unchanged layouts. The DAC fault patches the schematic and the layout.
     - ``signoff/dorq_cap_bank.toml``, ``signoff/dorq_tail_dac.toml``, ``signoff/dorq_replica_bank.toml`` (LVS), fault ``dac_bit3_unit_short``
   * - DR36
     - A code held from a cold power-up leaves the Q ratio under 2.0 once the die is hot.
     - Breaks a binding row in use
     - The loop has a cal_start input that reruns the search with replica_en as after reset. The crossing run that holds the code found at ss, -40 C and reads the Q ratio at ss, 85 C comes with the next stage.
     - ``loop`` (cal_start in mid-search and after done, in the reset test too); the crossing is open
   * - DR37
     - During the search both tails ran, 19.3 mW at tt, and a mode edge sagged the shared reference.
     - Breaks the power row during the search
     - The main DAC's mode pin is mode and not replica_en, from ``dorq_tail_enable``, so the main tail is off and its gate line grounded during the search. The search draws 13.67 mW at tt.
     - ``power`` at tt (row search_power), ``signoff/dorq_tail_enable.toml``
   * - DR38
     - A 150 ns noise-seeded transient cannot measure a slow start.
     - The detector's benches depend on the seed
     - The flag time comes from the AC. Transients check the growth law at the first code with r - 1 of 3% or more (fitted rate within 10% of the AC's, trapezoidal at 8 ps), and the code below onset runs for three decay times.
     - ``replica`` at every corner (rows replica_growth, replica_flag_below)
   * - DR39
     - A 100 mV flag sits at or above the limit cycle at the cold corners.
     - An onset near the threshold is never flagged
     - The detector's threshold is 25.5 mV at tt on its schematic (the detector is not drawn yet), and the limit cycle at the code the search holds, with k3 taken from the replica's own limit cycle at the carrier, is at least twice it.
     - ``replica`` at every corner (row replica_limit_cycle), ``signoff/dorq_osc_detect.toml``
   * - DR40
     - The ratio budget left out the replica coil's Q.
     - Removes margin of the one-code row
     - The budget is 3% systematic, 1.5% coil Q and 1.5% mismatch at 3 sigma. The replica coil model has its own Q and Q-peak parameters. A fixed-seed run of r_rep / r over 8 samples at tt holds it within 4.5% of 11/6. The crossings with the coil's Q off by 1.7% and its peak moved come with the next stage.
     - ``replica_ratio`` at tt, 8 samples (row replica_ratio_mismatch); the coil crossings are open
   * - DR41
     - ``make crossings`` ran out of memory and still exited 0.
     - A record with rows not measured passes as written
     - Open: the crossings are run again in the next stage.
     - Open (``signoff/pending``: crossings)
   * - DR42
     - The port's source, written temp=16.85, made its noise at 317 K.
     - Every noise figure 0.22 to 0.28 dB high
     - The source takes dtemp, set to 290 K less the corner's temperature.
     - ``ac`` (row source_noise_temperature)
   * - DR43
     - A Q code searched at another bank code, or on a colder die, is held where the Q ratio is under 2.0.
     - Fails q_ratio in use
     - The datasheet and README: apply the bank code first; pulse cal_start after each bank change and once warm.
     - Documents only; the crossing case is open

The review also checked four smaller points. The per-run model loading cost was measured (see the README). The trim is one routine of the measurement package rather than a ``.control`` search. Power is taken from the IP's own supply source, with the mixer load and the reference on a second bench source. The mode pin, an open iref and headroom at ss_cold were held after checking, and the first two are shown by the ``open_mode`` and ``idle`` benches.
