dorq_tank_lna datasheet
=======================

dorq_tank_lna is a 2.4 GHz low-noise amplifier for the receive path of a low-power transceiver, built on SKY130 for one 1.8 V supply. Each half of its pseudo-differential input is an inductively degenerated common-source nfet_01v8 under a cascode. The two cascodes drain into one centre-tapped tank coil tied to vdd, and a 4-bit binary capacitor bank tunes the tank across the band. An NMOS cross-coupled pair across the tank cancels part of the tank loss in selective mode. Its tail current comes from a 4-bit binary DAC, whose code (the Q code) sets the loaded Q of the tank. In wide mode the tail is off and the tank keeps the Q of its coil. The outputs drive the gates of a mixer switching pair.

Block diagram
-------------

::

    bench             off-chip      pads   dorq_tank_lna
    100 ohm  balun    Lg, Q 30       |
    port ----)||(---- LLL ---------- rf_p --> dorq_input_pair --+-- out_p --+-- mixer switching
                      LLL ---------- rf_n -->  M1 + cascode    +-- out_n --+   pair (bench load)
                                               | Ls, Q 8       |
    iref --> dorq_bias --gate bias (res_high_po)--+        tank coil, Q 8, centre tap to vdd
    (PTAT)      |                                           dorq_cap_bank   <-- bank[3:0]
                |                                           dorq_cross_pair
                +--DAC reference (long-channel diode)--> dorq_tail_dac ---+ tail[3:0], one a slice
                |                                            <-- q[3:0], dorq_tail_enable <-- mode, replica_en
                |
                |   replica: the main tank at 6/11 of its admittance
                +--> dorq_tail_dac --> dorq_cross_pair, coil 3.67 nH, dorq_replica_bank
                       <-- q[3:0], replica_en              |
                                               dorq_osc_detect --> osc_flag --> power-up loop

The input pair, the cross pair, the tail DAC, the capacitor bank, dorq_bias, the replica bank and the tail enable gate are drawn in Magic; the oscillation detector is a schematic. dorq_bias holds the reference diode, which is also the DAC reference, and the replica of M1 that biases the input gates through res_high_po. The replica sits under a copy of M1's cascode, so its drain follows M1's. The cross pair is four slices, one on each Q code bit's tail. The top level joins the cells with the coil models, a 100 fF pad estimate on each rf pin, the supply decoupling at the centre tap and estimated wire loads between the cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rf_p, rf_n
     - input
     - Gate pads, reached through the off-chip gate coils, at the DC gate bias
   * - out_p, out_n
     - output
     - Tank nodes at a DC level of vdd, to the gates of the mixer switching pair
   * - iref
     - input
     - Reference current sunk by the IP, proportional to absolute temperature
   * - bank0 to bank3
     - input
     - Capacitor bank code, binary with bank0 the least significant bit, code 15 the lowest centre
   * - q0 to q3
     - input
     - Q code, the tail current of the cross-coupled pair, binary with q0 the least significant bit
   * - mode
     - input
     - Low for wide mode (tail off), high for selective mode, pulled down to wide mode when open
   * - replica_en
     - input
     - 1 turns the replica's tail and the oscillation detector on and the main tail off; the power-up loop holds it high from reset release or cal_start until done. An open pin is pulled down
   * - osc_flag
     - output
     - 1.8 V CMOS, high while the replica oscillates, into the power-up loop's synchroniser
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

With iref at zero the circuit is idle.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Notes
   * - Supply vdd
     - 1.71 to 1.89 V, 1.8 V nominal
     - Reaches the IP through a bond wire, modelled as 1 nH and 0.2 ohm in the testbenches
   * - Temperature
     - -40 to 85 C
     -
   * - Process
     - SKY130 tt, ss and ff
     - Resistors and capacitors high with ss, low with ff
   * - iref
     - 50 uA at 27 C
     - Proportional to absolute temperature, 38.8 uA at -40 C and 59.7 uA at 85 C
   * - Code pins
     - 1.8 V CMOS
     - Driven to vss or vdd, through 1 kohm with 100 ps edges in the testbenches
   * - Source
     - 100 ohm differential
     - Through a balun and the board's 10 nH gate coils (Q 30)
   * - Load
     - Mixer switching pair
     - Two nfet_01v8 (W 20 um, L 0.15 um, nf 4) with their gates on out_p and out_n, a 1 mA tail and 500 ohm drain loads on their own supply

The source coils (1.1 nH, Q 8) and the tank coil (2.0 nH differential, Q 8) sit in the top level as lumped models, outside the drawn cells. Sign-off runs every row at the four corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low

The remaining crossings of these ranges, with iref 10% low and high at tt, ss_hot and ff_cold, were run by ``make crossings`` on the extracted netlists of an earlier design (commit 17c875c with uncommitted changes, one cross pair on one tail, dorq_bias from its schematic), where every row of ``tune``, ``ac``, ``kick``, ``tone`` and ``dac`` held. They have not been run on this design.

Operation
---------

The mode pin selects wide or selective mode. In wide mode the DAC's sink gate line is grounded, the cross pair carries no current, and the tank has the loaded Q of its coil. In selective mode the DAC sinks the tail current set by the Q code, and the cross pair's negative conductance cancels part of the tank loss. With r the ratio of that conductance to the tank loss, the selective-mode Q is the wide-mode Q over 1 - r.

The bank code switches MIM units across the tank and moves its centre frequency in binary steps, from the highest centre at code 0 to the lowest at code 15. The Q code sets the tail current in binary steps of a nominal 230 uA at 27 C. Each bit's sinks feed their own slice of the cross pair (1, 2, 4 and 8 fingers a side), so every slice that is on runs at the same current density and the pair's negative conductance rises in proportion to the code. The tail current follows iref and rises with temperature.

The receiver's channel calibration chooses both codes. In the testbenches a trim stands for it. The trim picks the bank code whose wide-mode tank centre lies nearest 2.4 GHz. At that bank code it picks the lowest Q code whose loaded Q reaches 2.2 times the wide-mode Q, never a code at which the tank impedance has a negative real part at its peak, and q 15 where no code reaches the ratio. The gain, tone gain, noise figure, S11 and Q ratio below are taken at the trimmed codes, which the table gives for each corner.

On chip the power-up loop below searches the Q code. The search finds the Q code for the bank code on bank0 to bank3 while it runs. Apply the channel's bank code before reset release or cal_start, and pulse cal_start after every change of the bank code. A held code keeps the Q ratio of 2.0 only near the die temperature at which it was searched. Pulse cal_start once the die has warmed and whenever its temperature has moved since the last search. A code searched at another bank code, or on a colder die, can leave the Q ratio under 2.0, which fails the specification's selective-mode Q row.

Power-up loop
-------------

On chip the Q code is searched at power-up by a synchronous block, dorq_q_cal (``rtl/dorq_q_cal.sv``), against a replica tank. The replica is a scaled copy of the tank's active part whose negative conductance is larger against its own loss by 1 / (1 - 1 / 2.2), that is 11/6, so it starts to oscillate at the Q code where the main tank reaches the trim's Q ratio, and a detector flags the oscillation. Reset clears the code to 0, and the tail stays off until the search is done. The loop then steps the code up from 0, waits 256 clocks at each code, samples the flag through a two-flop synchroniser, and holds the first code at which the replica oscillates. Where the replica never oscillates it holds 15 and raises ``no_onset``. A search takes 1 + 256 (code + 1) clocks, at most 4097 (41 us at 100 MHz). The search finds the Q code for the bank code on bank0 to bank3 while it runs. Apply the channel's bank code before reset release or cal_start, and pulse cal_start after every change of the bank code. A held code keeps the Q ratio of 2.0 only near the die temperature at which it was searched. Pulse cal_start once the die has warmed and whenever its temperature has moved since the last search.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 100 MHz reference clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - cal_start
     - input
     - A pulse of one clock or more, synchronous to clk, that restarts the search from q 0
   * - osc
     - input
     - Replica oscillation flag, asynchronous to clk
   * - q[3:0]
     - output
     - Q code, to the replica during the search and then held for the tail DAC's q0 to q3
   * - done
     - output
     - Search finished, enables the main tail
   * - no_onset
     - output
     - No code made the replica oscillate, q holds 15
   * - replica_en
     - output
     - To the IP's replica_en, high from reset release or cal_start until done

The replica and its detector are transistors in the top level: the replica bank and the enable gate are drawn, and the detector is simulated from its schematic. The loop run against the model (``d_cosim`` with Icarus, ``model`` bench at tt) held 14 at bank code 8 and 12 at bank code 0, the trim's codes. The whole search on transistors (``make search``, tt, schematic netlists) held 15 at bank code 10 and 12 at bank code 0 after 41.0 and 33.3 us. Through the stock OpenROAD flow on sky130hd at the ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, the loop is 103 cells (946 um2 of cells) on a 50 x 50 um die, with a worst setup slack of 5.82 ns, a worst hold slack of 0.208 ns and no routing violation (``flow`` bench, ``signoff sim ... flow --corner tt``).

Behavioural model
-----------------

``model/dorq_tank_lna.va`` (module ``dorq_tank_lna_model``, compiled by OpenVAF through ``make model``) stands for the amplifier between its rf pins and its tank, with the mixer load folded into the tank. Its pins are those of the IP without iref: rf_p, rf_n, out_p, out_n, bank0 to bank3, q0 to q3, mode, vdd and vss. Each input half is a shunt capacitance and conductance at the pin beside a series resistance, inductance and capacitance, whose voltage drives a current gm1 v + gm3 v^3 into its tank node. The tank is a capacitance and a loss for each bank bit, a fixed capacitance and loss, and the coil on current branches to vdd. In selective mode the cross pair adds a current -g(q) (v - k3 v^3) with g(q) = g_full (q / 15)^q_exponent. The ``model`` bench fits every parameter at each corner from block benches on the extracted netlists and prints them. In ngspice the model is loaded with ``pre_osdi`` and placed as an N instance.

Electrical characteristics
--------------------------

Each figure is measured as follows. Gain is the differential output voltage over the available port voltage (half the source EMF).

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Conditions
   * - Gain at 2.4 GHz
     - AC, at the trimmed bank code, and in selective mode at the trimmed Q code
   * - Tone gain
     - A 2.4 GHz tone of -40 dBm available power in each mode, fitted over the last 10 ns of a 30 ns transient
   * - Noise figure
     - ``.noise`` at 2.4 GHz in selective mode, referred to the port, source at 290 K
   * - S11
     - At 2.4 GHz against 100 ohm differential
   * - Bank centres and step
     - Peak of the tank's differential impedance under a test current into out_p and out_n with the source at zero, all 16 bank codes, in wide mode and at q 15
   * - Loaded Q ratio
     - Peak over 3 dB width of the tank impedance, selective mode at the trimmed codes over wide mode at the same bank code
   * - Kick decay
     - Selective mode at q 15, envelope of the tank voltage 40 ns after a differential current pulse that leaves about 10 mV, over its value at 5 ns. The mismatch samples have fixed seeds.
   * - Supply power
     - Mean supply current of the IP over the second half of a 20 ns transient, selective mode, bank 8, q 15
   * - r
     - Negative conductance of the pair at q 15 over the tank loss, at 2.4 GHz and the trimmed bank code, and at bank code 0 and its own centre
   * - DAC full scale and steps
     - Tail current at q 15, and the least and the largest step between adjacent Q codes in LSB of the full scale
   * - Model rows
     - Difference between the model's and the transistors' selective-mode peak gain (a magnitude), and a model two-tone at 2.395 and 2.405 GHz

.. include:: datasheet_figures.rst
   :end-before: .. area of the drawn cells

Linearity
---------

In selective mode the cross pair's cubic term, not the input stage, sets the linearity. The transistor figures below come from the two-tone records on the extracted netlists of commit 79103e1, all five cells drawn (design notes, section Transistor two-tone), which ``make two-tone`` wrote at each corner. Both tones (2.39 and 2.40 GHz) have equal available power, and the codes are the trim's at each corner. The IIP3 is the mean over three tone powers (-50, -45 and -40 dBm a tone in selective mode, -35, -30 and -25 dBm in wide mode), and the compression point comes from one tone at 2.40 GHz. The records give the wide-mode figures.

.. list-table::
   :header-rows: 1

   * - Figure, selective mode
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Trimmed bank and Q codes
     - 8, 14
     - 5, 13
     - 5, 15
     - 11, 12
   * - IIP3, transistors, extracted (dBm)
     - -11.7
     - -14.2
     - -9.6
     - -15.8
   * - IIP3, model (dBm)
     - -10.3
     - -12.5
     - -7.0
     - -13.0

The specification's stretch row on the selective-mode IIP3 (at least -15 dBm) is judged on the model, which meets it at every corner (CI run, clean clone of commit 79103e1). The transistors miss it at ff_cold by 0.8 dB, and the model reads 1.4 to 1.7 dB above the transistors at tt and ss_cold but 2.6 and 2.8 dB above at ss_hot and ff_cold. The model's cubic term comes from a DC sweep of the pair, where the slices' tails follow the swing. The model does not give wide-mode linearity: its input stage's cubic comes from a DC sweep without the source coil's feedback, and it has no limit on the output swing, which sets the wide-mode compression.

Area
----

.. include:: datasheet_figures.rst
   :start-after: .. area of the drawn cells

The core area is the sum of the seven drawn cells. The supply decoupling, the pad estimates and the coils lie outside the drawn cells. None of them is counted. The top level has no layout, and the sum leaves out the spacing and wiring between the cells.

Curves
------

.. figure:: gain_bank_codes.png

   End-to-end gain at tt in wide mode for each of the 16 bank codes, with the selective-mode curve at the trim's codes of tt (bank 8, q 15). Bench ``gain_codes``, run by ``signoff sim`` at tt on the working tree after commit 9dda9a2 (whose circuit is unchanged since), extracted netlists with dorq_bias from its schematic. At 2.4 GHz and bank 8 it gives the same gain in both modes as the CI run's ``ac`` bench.

.. figure:: tank_bank_codes.png

   Differential tank impedance at tt in wide mode for each of the 16 bank codes. Trim sweeps of the ``ac`` bench, drawn by ``make plots`` at commit 816e895, extracted netlists with dorq_bias from its schematic.

.. figure:: tank_q_codes.png

   Differential tank impedance at tt and the trimmed bank code, in wide mode and at every third Q code. Same run as above.

The layouts of the drawn cells, drawn by ``make plots`` from their GDS at commit 816e895:

.. figure:: dorq_input_pair_layout.png

   dorq_input_pair

.. figure:: dorq_cross_pair_layout.png

   dorq_cross_pair

.. figure:: dorq_tail_dac_layout.png

   dorq_tail_dac

.. figure:: dorq_cap_bank_layout.png

   dorq_cap_bank

Limitations
-----------

* The noise figure comes from ngspice's ``.noise``, whose MOS models leave out induced gate noise, so it is optimistic.
* The oscillation detector is simulated from its schematic and is not drawn, and the whole search on transistors has run once, at tt on the schematic netlists.
* The model leaves out the mixer's own nonlinearity, because the mixer load is folded into its tank.
* The coils are lumped models with a series and a parallel loss. Magic extracts no inductance, and neither the coils nor their coupling to the cells is extracted.
* The drawn cells are extracted with capacitance only, so wiring resistance is left out.
* The top level has no layout, and the wire loads between the cells are estimates.
