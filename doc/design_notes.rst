Design notes
============

These notes keep the sizing arithmetic behind the first cut, every design failure met while it was built (its cause and its fix), and each attempt at a missed limit. Figures named "schematic" come from ngspice on the xschem netlists of the five leaf cells, with their estimated wire loads, through the top level and the test fixture. No block is drawn yet, so no figure here comes from an extracted layout or from the model.

Tank and bank
-------------

The tank coil is 2.0 nH differential (two halves of 0.625 nH coupled with k 0.6), Q 8 at 2.45 GHz. The coil models put equal series and parallel loss at 2.45 GHz, so Q stays within 1.1% of its nominal value from 2.2 to 2.8 GHz (``coils`` bench).

For 2.165 to 2.76 GHz at typical the tank needs 1.663 pF differential at code 0 and 2.702 pF at code 15, so the bank swings about 1.04 pF in 15 steps. Each unit slice is a MIM of Cm per side, a switch and a MIM back. With the switch on it adds Cm/2. With the switch off its drain and source junctions (Cx to AC ground, about 22 fF for a 45 um unit) leave Cm Cx / (2 (Cm + Cx)). The step is therefore

   step = (Cm/2) Cm / (Cm + Cx) = 79.2 fF x 158.4 / (158.4 + 22.4) = 69.4 fF

for the 8.75 x 8.75 um unit (158 fF at typical). Each bit is built from repeated units and repeated 45 um switches, so the binary ratios hold, edge terms included.

The on-state Q of a bit is 1 / (w Ron Cm / 2), the same for every bit because Ron and Cm both scale with the weight. In this kit's models Ron W of nfet_01v8 at 1.8 V is 0.90 kohm um at typical and 1.15 kohm um at ss_hot. The MSB switch is 8 units (360 um), 3.2 ohm at ss_hot against the 92 ohm of its 722 fF series MIM, so Q is about 29 there. The deselected switch nodes are held at vdd through 50 kohm res_high_po from a local inverter, which loads the tank with about 33 kohm differential.

The code-0 capacitance is split between a fixed MIM (two 20 x 12.8 um halves, 1.04 pF at typical) and two nfet_01v8 MOS capacitors (190 x 0.5 um, gate on out_p and out_n, 0.8 pF each to vss in strong inversion). The MOS share does not follow the MIM corner. Its capacitance moved by less than 1% over the four corners in a block run, where the MIM moves by -11% (ff_cold) and +12% (ss). Its own Q at L 0.5 um is about 230.

Tuning at the corners, run ``signoff run`` on the schematic, in GHz and MHz. Each corner gives two figures (wide, and selective at q 15), and the table shows the worse of the two.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest centre
     - Highest centre
     - Largest step
   * - tt
     - 2.157
     - 2.738
     - 55.7
   * - ss_cold
     - 2.049
     - 2.628
     - 56.2
   * - ss_hot
     - 2.051
     - 2.631
     - 56.3
   * - ff_cold
     - 2.272
     - 2.852
     - 55.0

The largest step is between codes 0 and 1, because the step grows as the cube of the frequency.

Input match
-----------

M1 is 250 um in 5 um fingers at L 0.15 um and 2.0 mA per half (Vgs 0.724 V, gm 28.1 mS, Cgs 235 fF, Cgd 61.5 fF, fT 15.1 GHz at typical). The estimate Re(Zin) = gm Ls / (Cgs + 2 Cgd + Cpad) gives 68 ohm with a 1.1 nH source coil. In simulation the pad sits in shunt at the gate rather than in series with Cgs, and one half gives 41 + j6 ohm at 2.4 GHz with the 10 nH gate coil. That is S11 of -17.8 dB at typical and -16.1 dB at ss_cold for the whole amplifier, so the first-cut coils were kept. A 1.4 nH source coil with 9.8 nH at the gate comes closer to 50 ohm, if more margin is wanted later.

The cascode M2 is 80 um. In a width sweep it passes 98% of the signal current of a 250 um cascode with a third of its drain capacitance on the tank.

Q window
--------

The cross pair is 18 um (nf 8) per side at L 0.15 um. With the PTAT tail, its conductance spreads by 1.25 to 1.31 from ss_hot to ff_cold for any width from 16 to 24 um, and 18 um sits in the middle of the window. ``ac`` prints r_full, the pair's negative conductance over the tank loss at q 15 and 2.4 GHz, taken from the tank conductance in wide mode and at q 15.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bank code
     - Q code
     - Wide Q
     - Q ratio
     - r_full
     - Decay, worst of codes 0 and 15
   * - tt
     - 8
     - 14
     - 7.22
     - 2.52
     - 0.62
     - 1.5e-5
   * - ss_cold
     - 5
     - 13
     - 7.41
     - 2.50
     - 0.64
     - 2.2e-5
   * - ss_hot
     - 5
     - 15
     - 7.32
     - 2.35
     - 0.58
     - 5.0e-6
   * - ff_cold
     - 11
     - 12
     - 7.18
     - 2.53
     - 0.67
     - 6.8e-5

Over 24 mismatch samples at tt and at ff_cold the worst decay was 8.4e-5 (ff_cold). The kick leaves 6 to 12 mV on the tank. At 40 ns the envelope is microvolts or less, and figures below about 1e-5 are set by the simulator's resolution rather than by the tank. They are only an upper bound.

Bias and DAC
------------

iref flows into a long-channel diode (10 um x 1 um), which is the DAC reference. Its DAC units are 26 um x 1 um (13/5 of the reference, 130 uA at 27 C), one instance each, switched per bit by a 5 um per unit nfet, so every bit drops the same 25 to 46 mV. An L 1 um mirror of the reference feeds a pfet mirror (11:10) that sources 71 uA into the replica of M1. These are the only pfets outside the bank's inverters, because an nfet-only mirror cannot source current into a ground-referenced diode. The replica is 2 x 5 um (1:25 of M1), and its gate line, decoupled by a 1.27 pF MIM, reaches each gate through 23.8 kohm of res_high_po.

M1's current misses the PTAT target by -13% (ss_cold, 1.35 mA) to +19% (ff_cold, 1.84 mA). The replica diode sits at about 0.72 V drain voltage and M1 at 0.76 to 1.02 V under the cascode, and L 0.15 um devices are sensitive to it. A cascoded replica cannot follow, because M1's drain voltage is above its own Vgs at tt and ff. Gain and match hold at every corner with this spread, so it stays in the first cut.

Bad inputs
----------

Both cases are benches of their own, each with a row of the project's own, at every corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Typical, schematic
   * - iref at zero, selective mode, q 15
     - ``idle``: IP supply current
     - 7.1 uA
   * - mode pin open, q 15
     - ``open_mode``: tail current into the cross pair
     - 57 pA

With iref at zero the bias and the input pair draw only leakage (nA). The 7.1 uA is the 250 kohm load of the mode inverter in the DAC, which draws while mode is high. With the mode pin open, its 250 kohm pull-down keeps the sink gate line grounded.

Design failures
---------------

MSB switch too small for the bank Q
   At 200 um the MSB switch gave a bank Q of 17 at ss_hot. Cause: Ron W of nfet_01v8 is 0.90 to 1.15 kohm um in this kit's models, not the 0.55 to 0.8 first assumed. Fix: 360 um (eight 45 um units), with the unit MIM raised from 8.55 to 8.75 um to keep the step.

Band too high at first integration
   The first whole-circuit ``tune`` run gave 2.23 to 2.92 GHz at typical, and a 66 MHz top step. Cause: the other blocks put less than the 250 fF assumed on the tank (the cascode is only 80 um). Fix: about 180 fF more fixed capacitance, which gave 2.154 to 2.758 GHz and 56 MHz.

Band edges at the corners
   With an all-MIM tank the whole capacitance moved with the MIM corner (-11% at ff_cold, +11.5% at ss). ss reached only 2.5995 GHz at code 0 in selective mode, under the 2.6 GHz limit, and ff_cold reached down to 2.2998 GHz. Fix: 0.4 pF of the code-0 capacitance moved to MOS capacitors, which do not follow the MIM corner. The corners then reach 2.628 GHz and 2.272 GHz, and the largest step fell from 58.2 to 55.0 MHz at ff_cold.

Replica current per finger
   A single-finger replica ran 23% less current per finger than the 50-finger M1 in the kit's models, and M1 came out at 2.42 mA. Fix: a two-finger replica, whose current per finger matches M1's, at 1:25.

Reference diode loop
   iref and dac_ref are two ports of one node, so a device must sit between them. A resistor between the drain and gate of the reference diode put the DAC's 3 to 5 pF of gate capacitance inside the diode loop, and the loop rang. Fix: a 2.4 kohm res_high_po between the iref pin and the diode, outside the loop. It carries no DC current.

Mode pass switch starved
   With L 0.5 um the pass switch between dac_ref and the sink gate line had 37 mV of overdrive at ss_cold and 1.71 V (13 kohm). Fix: 4 um x 0.15 um, about 4 kohm.

Targets missed
--------------

These are the plan's typical targets, not limits of the specification.

* Steps under 50 MHz at typical. A 4-bit bank of equal capacitance steps gives 55.7 MHz between codes 0 and 1, because the step grows as the cube of the frequency. The specification's 60 MHz holds at every corner (worst 56.3 MHz).
* Gain. It is 18.4 dB in wide mode and 25.8 dB in selective mode at typical, above the 16 dB planned. High gain costs IIP3, and the stretch row needs about 17 dB or less in selective mode. The trade is taken up with the model, which carries the IIP3 record.
* Noise figure. It is 2.2 dB at typical and 2.6 dB at ss_hot, below the 3.3 dB planned. ngspice's MOS noise has no induced gate noise, so the figure is optimistic.

No limit of the specification is missed on the schematic, so no attempt at a missed limit has been recorded yet.

Simulation cost
---------------

Each ngspice run pays about 0.16 s to load the kit's continuous models through signoff's header. One bench at one corner on one core takes, with signoff's own handling: ``ac`` 8.2 s (three ngspice runs, 32 tank sweeps for the trim), ``tone`` 13.3 s, ``kick`` 9.8 s (two 50 ns transients), ``tune`` 3.8 s, ``power`` 1.5 s, ``dac`` 1.3 s, ``idle`` 1.4 s, ``open_mode`` 1.0 s, ``coils`` 0.7 s. The whole ``signoff run``, with 48 mismatch samples of ``kick``, took 8.7 CPU minutes and 112 s on 5 cores.
