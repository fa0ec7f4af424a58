leewayring datasheet
====================

leewayring is a linear-tuning differential ring VCO on SKY130 for the clock PLL
of a processor tile. It covers 400 to 700 MHz from a 0.3 to 1.2 V control
voltage at every corner of a 1.71 to 1.89 V supply and -40 to 85 C, wakes from
power-down within 150 ns, and drives a rail-to-rail clock into 100 fF. It is
built from nfet_01v8, pfet_01v8 and res_high_po devices, and its core (ring and
replica bias) is drawn and extracted.

Four NMOS differential-pair delay cells with triode PMOS loads form the ring,
crossed once. A replica half-cell and an OTA hold every cell's swing at
0.4 V below VDD, so the stage delay is set by the tail current alone. A
source-degenerated NMOS converter makes that current linear in VCTRL.

Block diagram
-------------

::

    VCTRL ──►┌──────────┐ VBN ┌──────────────────────────────────────┐
             │  tuning  ├────►│ core (drawn)                         │
    EN ──┬──►└──────────┘     │  replica_bias ── VOTA = VBP ──┐      │
         │        ▲ floor     │  (replica half-cell, OTA)     ▼      │
    VREF ┼────────┼──────────►│  ring: 4 x delay_cell, crossed once  │
         │   ┌──────────┐     └───────────────────┬──────────────────┘
         ├──►│  enable  │─ clamps, start ─────────┤ stage outputs
         │   └──────────┘                  ┌──────▼───────┐
         └────────────────────────────────►│ clock_buffer ├──► CLK (100 fF)
                                           └──────────────┘

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - tuning
     - NMOS converter (w = 40 um, L = 0.5 um) over about 5 kohm of res_high_po,
       PMOS mirror of 3 into the VBN diode
   * - core
     - four delay cells (NMOS pair w = 12 um, tail w = 18 um at L = 1.5 um,
       fixed PMOS load on ENB, controlled PMOS load on VBP, NMOS gate
       capacitor), the replica half-cell, and the OTA with level-shifted
       loads, up and down slew boosts and a PMOS compensation capacitor of
       about 7 pF
   * - enable
     - EN buffers, power-down clamps, the boost and floor references, and the
       start kick that sets the ring's phase at wake-up
   * - clock_buffer
     - stage 4 preamplifier, two current-mirror comparators, cross-coupled
       inverter chains, the gated CLK driver and the duty-cycle loop

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - VCTRL
     - analog in
     - control voltage, 0.3 to 1.2 V, gate load only
   * - VREF
     - analog in
     - swing reference, VDD - 0.4 V, gate load only
   * - EN
     - CMOS in
     - high runs the VCO, low powers it down
   * - CLK
     - CMOS out
     - rail-to-rail clock into 100 fF, held low while EN is low and until the
       ring runs

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - VCTRL
     - 0.3 to 1.2 V, driven through 10 kohm with 10 pF (the loop filter)
   * - VREF
     - VDD - 0.4 V, through 10 kohm with 1 pF
   * - EN
     - CMOS level, 100 ps edges through 1 kohm
   * - CLK load
     - 100 fF
   * - Process
     - SKY130 tt, ss and ff (sign-off), sf, fs and mixed resistor corners
       (crossings)

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high
resistors and capacitors) and ff_hot (ff, 1.89 V, 85 C, low resistors and
capacitors).

Operation
---------

With EN high the converter sets the tail current I of every delay cell, and
the OTA drives the controlled PMOS loads (VBP) until the replica node sits at
VREF. Every cell then swings 0.4 V below VDD, and each stage delay is
k Vsw C / I. With EN low the tails, the converter and the OTA are off, VBP is
parked at VSS and CLK is held low. At wake-up the OTA's boost pairs bring VBP
up, 10 uA drawn from one ring node and cut in one step as the ring gains sets
the ring's phase, and the clock buffer releases CLK once the ring has run
about ten cycles. The duty-cycle loop holds until then and trims the comparator mirrors
so that CLK stays within 45 to 55 %.

Electrical characteristics
--------------------------

.. include:: results.rst

Rows that are not met, and parts not built yet, are listed in
``signoff/pending`` and at the end of this sheet.

Tuning
------

.. figure:: tuning.png

   Frequency against VCTRL at the three sign-off corners, the model's curve
   over the transistors' points (tune bench), and the deviation of the
   second tune sweep from its best-fit line. Made by ``doc/plots.py`` from the
   run named in the results above.

The tuning gain across the band is about 2 GHz/V, so the band occupies 0.15 V
of VCTRL at each corner, and the corners move it between about 0.65 and
0.95 V. Below 0.6 V at tt (0.7 V at ss_cold, 0.5 V at ff_hot) the tails
carry less than the fixed loads do at 0.4 V, the replica cannot regulate, and
the tune bench's ring did not run by the end of its record from power-down.
The model assumes a regulated swing and does not apply there, so its flat
curve below those points shows no frequency of the circuit. A PLL that starts
with VCTRL that low sees no CLK edges, and its frequency detector raises
VCTRL. The model's f(VCTRL) in 20 mV steps from 0.3 to 1.2 V at the three
corners is in ``doc/tuning_model.csv``, made by the same script, with the
same limit.

Wake-up
-------

.. figure:: wakeup.png

   EN, VBP and the CLK period after the second EN rise of the wakeup bench
   at tt (EN low for 50 ns, then high). Made by ``doc/plots.py``.

settle_ns counts from EN at VDD/2 to the end of the last CLK period that
differs from the final period by more than 1 %. CLK stays low until the ring
has run about ten cycles, so that its first fast cycles never reach CLK.

Model
-----

The Python model (``leewayring/model.py``) predicts the frequency from the
delay law of a ring of N = 4 stages,

.. math::

   f = \frac{I}{2 N k V_{sw} C}

where I(VCTRL) is the tail current, read as the current of the VBN diode (a
copy of each tail) in a DC sweep of tuning, enable and core, and V_sw(VCTRL)
the replica swing from the same sweep. The waveform coefficient k
and the node capacitance C come from two whole-VCO runs at the corner, near
the 400 and 700 MHz currents. C is read at each of them as the imaginary
part of a ring node's admittance at 20 GHz, and k follows from the measured
frequency. Both are interpolated linearly in I. The model gives the gain, the
band crossings and the linearity error, and is then held against one
whole-VCO run at its own 550 MHz control voltage (model_agree, at most 3 %).
No figure of that run feeds the model. Outside the band, k and C are
extrapolated, and the curve there shows only the trend.

Wake-up is predicted from block runs of tuning, enable and core without the
clock buffer. VBP rises after a bias delay at the boost's slew rate until its
error falls to slew / (2 pi f_u), then settles with the replica loop's
crossover f_u to 1.5 mV, which moves the period by about 1 %. The clock
settles at the later of that time and the ring start. This leaves out the
clock buffer, which holds CLK until the ring has run about ten cycles, and
the prediction reads 5 to 23 ns below the whole VCO's settle_ns (model table
above). The model bench is
``leewayring/model_bench.py``, run by ``signoff run signoff/vco.toml`` at
every corner.

Jitter
------

The period jitter is an estimate, because ngspice's devices are silent in a
transient run. The ring's equation (the form of equation 4.24 of the
published thesis, Chapter 4.8) is

.. math::

   \sigma_T^2 = \frac{k^2 S_i}{2 I^2 f_0}
              = \frac{kT}{I f_0} \cdot \frac{2 k^2 \gamma g_m}{I},
   \qquad S_i = 4 k T \gamma g_m

where S_i is the differential noise current density of one delay cell at
its switching point, read from a .noise run of the schematic cell at 700 MHz
(output noise over the cell's output impedance), and g_m is the input pair's
transconductance there. Each of the 2N transitions of a period integrates
S_i over one stage delay on C while the output slews through 2 V_sw. Here
gamma is the channel thermal-noise factor of the whole cell referred to its
pair, not the body-effect coefficient that the thesis names, because the
ring-jitter equation that it quotes counts channel noise. k and I are those
of the 700 MHz point. The inputs and the estimate at each corner are in the
model table above. The stretch row is at most 3 ps rms at 700 MHz.

Layout
------

.. figure:: core_layout.png

   The drawn core, 135.2 um by 65.6 um, made by ``layout/plot_layout.py`` from
   ``layout/core.py``.

The four delay cells and the replica half-cell stand in one row in the same
orientation, with the replica between dummies, each pair interdigitated and
the tails in one line. The stage 4 to stage 1 crossing runs on two wires of
equal length. The OTA pair, the boost pairs and the mirrors are interdigitated
with dummies at their ends. The core passes DRC and LVS in
``signoff run signoff/core.toml``, and every whole-VCO bench simulates its
Magic extraction with the device fingers merged.

.. figure:: clock_buffer_layout.png

   The drawn clock buffer, 135.2 um by 117.4 um, made by
   ``layout/plot_layout.py`` from ``layout/clock_buffer.py``.

The clock buffer stands in four bands: the hold group, the two inverter chains,
the comparators and the four identical preamplifiers, with the long resistors
of the duty loop above and those of the hold below. The comparators and both
chains are drawn as mirror images about one axis, and each ring input carries
1.8 to 1.9 fF of wiring, p and n alike. It passes DRC and LVS in
``signoff run signoff/clock_buffer.toml``, and every whole-VCO bench simulates
its Magic extraction.

.. include:: crossings.rst

Changes from the published ring
-------------------------------

The ring of "A Highly Linear Voltage Controlled Oscillator with Low Power
Dissipation" (M.S. thesis, University of Texas at Arlington, 2011) runs from
5.1 to 9.1 GHz in 90 nm CMOS at 1 V, tuned by VCTRL from 0 to 0.5 V on the
gates of its PMOS loads, with cross-coupled PMOS devices in every cell, a
0.8 V swing, and a buffer into 50 ohm and 10 fF. leewayring keeps its
four-stage differential ring, crossed once, and its delay law
(Chapter 4.2), and changes the rest:

- Supply. SKY130 core devices at 1.71 to 1.89 V, with PMOS thresholds near
  1 V. The swing is 0.4 V, so that the loads stay in triode and the OTA has
  headroom at 1.71 V.
- Tuning. The thesis tunes the loads and lets the swing follow. Here the tail
  current is tuned by a degenerated converter, and a replica half-cell with
  an OTA holds the swing, so f is linear in I. The cell has no cross-coupled
  devices, since the replica loop sets the swing.
- Band. The thesis is designed at one corner. Here the band must hold from
  ss at -40 C and 1.71 V to ff at 85 C and 1.89 V, where the converter's Vgs
  and the tail thresholds move it by about 0.15 V of VCTRL. The sizes put
  467 MHz at 0.75 V at tt, and the band lands between about 0.65 and 0.95 V at
  the sign-off corners, with room up to 1.2 V.
- Clock driver. The 50 ohm buffer and its VCTRL-controlled gain stages are
  replaced by a preamplifier, two current-mirror comparators and inverter
  chains that drive CLK rail to rail into 100 fF.
- Replica OTA. Its PMOS loads are driven by NMOS followers, because plain
  diode loads left the pair no drain voltage at sf, -40 C, 1.71 V. Up and
  down boost pairs give the slew that wake-up needs.
- Duty-cycle loop. Without it, nine of twenty mismatch samples fell outside
  45 to 55 % (41.5 to 59.1 %), so a loop integrates CLK against a fraction of
  VDD and trims the comparator mirrors.
- Power-down and start. EN turns every current off, parks VBP at VSS and
  holds CLK low. At wake-up a small imbalance sets the ring's first swing, and
  CLK is released only once the ring runs.

Open items
----------

Every row not met, and every part not yet built, stands in
``signoff/pending`` with its reason and best figure:

.. include:: pending.rst
