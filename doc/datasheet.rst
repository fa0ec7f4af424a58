leewayring datasheet
====================

leewayring is a linear-tuning differential ring VCO on SKY130 for the clock PLL
of a processor tile. It covers 400 to 700 MHz from a 0.3 to 1.2 V control
voltage at every corner of a 1.71 to 1.89 V supply and -40 to 85 C, wakes from
power-down within 150 ns, and drives a rail-to-rail clock into 100 fF. It is
built from nfet_01v8, pfet_01v8 and res_high_po devices. Its core (ring and
replica bias) and its clock buffer are drawn and extracted.

Four NMOS differential-pair delay cells with triode PMOS loads form the ring,
crossed once. A replica half-cell and an OTA set every cell's PMOS loads so
that the whole tail current drops 0.4 V across them (Vsw), so the stage delay
is set by the tail current alone. A source-degenerated NMOS converter makes
that current linear in VCTRL.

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
                                           │ (drawn)      │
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
VREF, so that the whole tail current would drop Vsw = VDD - VREF = 0.4 V
across a cell's load. Each stage delay is then k Vsw C / I. The running ring
never steers a whole tail into one side, so its nodes swing much less than
Vsw: about 0.18 V peak to peak at tt, with the common mode about 0.11 V
below VDD (node swing and common mode of the model bench's core runs in the
model table below). With EN low the tails, the converter and the OTA are off, VBP is
parked at VSS and CLK is held low. At wake-up the OTA's boost pairs bring VBP
up, 10 uA drawn from one ring node and cut in one step as the ring gains sets
the ring's phase, and the clock buffer releases CLK once the ring has run
about ten cycles. The duty-cycle loop holds until then and trims the comparator mirrors
so that CLK stays within 45 to 55 %. If the ring stops with EN high, for
example while VCTRL dips below the band, a timeout on chain B's edges gates
CLK low within a few ns and parks the duty-cycle loop, until the ring has run about
ten cycles again. CLK has then not moved for the timeout, so the gating cuts
no pulse short, and the restart reaches CLK only through the gate flip-flop,
as at wake-up.

Under mismatch at ss_cold CLK can fail to start, above the band and inside
it. In 4 of the 16 fixed-seed samples of the sign-off, with VCTRL at 1.0 to
1.2 V (785 to 870 MHz), one comparator's untrimmed duty is so far from half
that the taps which feed the hold and the gate flip-flop stop following its
chain, and CLK never starts. A draw with every finger drawn apart lost CLK
in one of 16 samples at 565 MHz. At sf, -40 C, 1.71 V CLK stops and restarts
near 430 MHz without mismatch. These are listed under Open items.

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

The duty-cycle loop starts trimming only once the hold has released, so
CLK's first cycles carry the comparators' untrimmed duty until the loop has
pulled it in. Under mismatch at ss_cold, 3 of the 16 samples of the wakeup
bench start at 60 %, 38 % and 36 % and count 8 to 14 pulses shorter than
40 % of the period, all within the first 16 cycles. ff_hot counts none.

Model
-----

The Python model (``leewayring/model.py``) predicts the frequency from the
delay law of a ring of N = 4 stages,

.. math::

   f = \frac{I}{2 N k V_{sw} C}

where I(VCTRL) is the tail current, read as the current of the VBN diode (a
copy of each tail) in a DC sweep of tuning, enable and core, and V_sw(VCTRL)
the replica swing from the same sweep. The waveform coefficient k and the
node capacitance C come from block runs at the corner, and no whole-VCO
figure feeds them:

- The clock buffer alone, from the sign-off netlist, is driven at its eight
  ring inputs by sines of the ring's common mode, node swing and frequency,
  45 degrees apart from stage to stage, through 1 kohm, and biased by the
  tuning and enable blocks at the same VCTRL. The fundamental of each pin's
  current gives its load, about 10.7 fF and 4 uS at 400 MHz and 11.0 fF and
  11 uS at 700 MHz at tt.
- Tuning, enable and core run with that load on every ring node, a capacitor
  to VSS and 2 / G across each stage. VCTRL is searched until the ring runs
  at 400 and 700 MHz, within 0.5 %, and then at 500 and 600 MHz, starting
  from the model through the two outer runs and from their loads
  interpolated in frequency. The load is measured again on the waveform of
  the loaded run until its common mode and swing hold within 5 mV and 3 %.
- In each of these four fit runs the tail current, the replica swing and the
  frequency are read from the record, and C as the mean over the eight
  ring nodes of the imaginary part of their admittance at 20 GHz, with the
  load in place. k is the delay law solved for it.

k and C are each interpolated linearly in I between neighbouring fit runs
and extended beyond the outer ones. The model gives the band crossings, the
gain and the linearity error over the band (the least-squares line, as the
tune bench fits its sweep), and is then held against one whole-VCO run at its
own 550 MHz control voltage (model_agree, at most 3 %). No figure of that run feeds the model.
The model bench prints every input it uses, and the model table above lists
the main ones. Outside the band, k and C are extrapolated, and the curve
there shows only the trend.

k C bends across the band. It lies 1.6 % below the line through its 400 and
700 MHz values at 500 MHz and 1.0 to 1.1 % below it at 600 MHz at each
sign-off corner, and the linearity error comes mostly from that bend. The fit
runs at 500 and 600 MHz carry it, and 550 MHz, where the model is compared
with the transistors, stays out of the fit.

.. list-table:: Model against the tune bench (model and tune on the circuit of commit 62dc804)
   :header-rows: 1

   * - Corner
     - Linearity, model (%)
     - Linearity, model through 400 and 700 MHz alone (%)
     - Linearity, tune (%)
     - Gain, model (MHz/V)
     - Gain, tune (MHz/V)
     - Model error at 550 MHz (%)
   * - tt
     - 1.62
     - 0.32
     - 1.79
     - 1958
     - 1942
     - 0.05
   * - ss_cold
     - 1.83
     - 0.51
     - 1.95
     - 1980
     - 1969
     - 0.05
   * - ff_hot
     - 1.35
     - 0.20
     - 1.55
     - 1992
     - 1973
     - 0.14

The model reads 0.87 to 0.94 of the tune bench's linearity error, where the
model through the 400 and 700 MHz runs alone reads 0.13 to 0.26 of it, and
its gain lies within 1 % of tune's.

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

The period jitter is an estimate from .noise, because ngspice's devices are
silent in a transient run. It is taken on the waveform of the model bench's
core run at 700 MHz (tuning, enable and core with the clock buffer's
measured load), whose four stage differentials are close to sinusoids, 45
degrees apart, with a crossing slope S and a node amplitude A (half the
node's peak-to-peak swing). A charge dq carried across one cell moves its
differential output by 2 dq / C. Taken along the ring's trajectory, it
shifts the ring in time by 2 dq v'(t) / (C sum_k v_k'(t)^2), and for equal
sinusoids sum_k v_k'^2 = N S^2 / 2 at every instant. With q_max = C A the
impulse sensitivity of one cell is then

.. math::

   \Gamma(x) = \frac{4 \omega_0 A}{N S} \sin x, \qquad
   \Gamma_{rms} = \frac{2 \sqrt{2}\, \omega_0 A}{N S}

which is sqrt(2) / N for a pure sinusoid (S = 2 omega_0 A). A white noise
current of one-sided density S_i across each of the N cells moves the phase
by Gamma_rms^2 (S_i / 2) T / q_max^2 over one period T, so

.. math::

   \sigma_T^2 = \frac{N \Gamma_{rms}^2 S_i}{2 q_{max}^2 \omega_0^2 f_0}
              = \frac{4 S_i}{N C^2 S^2 f_0}
              = \frac{kT}{I f_0} \cdot \frac{16 \gamma g_m I}{N C^2 S^2},
   \qquad S_i = 4 k T \gamma g_m

which is the ring's kT/(I f0) equation (the form of equation 4.24 of the
published thesis, Chapter 4.8) with its gamma terms. S_i is the differential
noise current density of one delay cell at its switching point, read from a
.noise run of the schematic cell at 700 MHz (output noise over the cell's
output impedance), with the cell biased at the core run's VBN and VBP and
its inputs balanced at the ring's common mode. g_m is the input pair's
transconductance there, and gamma = S_i / (4 kT g_m) is the channel
thermal-noise factor of the whole cell referred to its pair, not the
body-effect coefficient that the thesis names. I, k and C are those of the
700 MHz fit run. The model bench prints S, A, I, k, C, S_i, g_m, gamma and
Gamma_rms beside jitter_ps, and the model table above lists them at each
corner. The stretch row is at most 3 ps rms at 700 MHz.

Note that this Gamma shares a kick on one stage among all four, as in a ring
of linear stages, which suits nodes that swing 0.18 V. A ring that switched
fully, so that a crossing moved on one stage moved every later crossing,
would read N / 2 = 2 times higher.

``make jitter`` checks the estimate in a transient run outside CI (the jitter
bench of ``benches/long.toml``). It searches the whole VCO to 700 MHz at tt,
reads S_i from the same .noise run at that point, and then runs the whole VCO
for 700 ns at a 5 ps step twice, once with a seeded white noise current of
that density across each of the four stages (sigma = sqrt(S_i / (2 dt)),
dt = 5 ps) and once without. Periods of CLK are counted from 200 ns.

.. list-table:: Period jitter at 700 MHz, tt (model and jitter on the circuit of commit 62dc804, extracted core and clock buffer)
   :header-rows: 1

   * - Run
     - rms period jitter (ps)
     - Periods
   * - Estimate (model, core run at 697.8 MHz)
     - 1.74
     -
   * - Transient with noise, CLK (jitter, 700.8 MHz)
     - 2.41
     - 350
   * - Transient with noise, stage 4 differential (jitter)
     - 2.23
     - 350
   * - Transient without noise, CLK (jitter)
     - 0.38
     - 350
   * - Noise alone, period by period against the quiet run (jitter)
     - 2.39
     - 350

The transient reads 1.39 times the estimate at CLK and 1.28 times at stage 4,
within the factor of 1.5 that the design review set for it. The quiet run's
spread is the same in both runs, and pairing them period by period takes it
out. At ss_cold and ff_hot the estimate reads 1.73 and 1.84 ps (model), and
the transient was run at tt alone. The model, jitter and vref runs of this
sheet were made on commit 62dc804. The clock buffer's hold, comparator
mirrors and trim pair changed after it, its input stage did not, and those
runs were not repeated; the results table gives the model and the estimate
from the CI run of commit 385f4e6.

These figures count the noise of the ring's cells alone, since the clock
buffer's devices are silent in the transient too. What the clock buffer adds
is estimated by ``make clock_noise`` (the clock_noise bench of
``benches/long.toml``), and is not a row. It searches the whole VCO to
700 MHz, then holds the drawn clock buffer's ring inputs at the ring's common
mode from ideal sources, so that the ring's own noise stays out, with EN high
and stage 4's differential input at the trip point of the comparator output
OUTA (from a DC sweep). A .noise run from 17.5 MHz to 14 GHz gives the
output noise of the preamplifier (differential) and of OUTA, which carries
the preamplifier's noise as well. Each is weighted by 4 sin^2(pi f / f0),
since a period is the difference of two crossings, referred to the ring node
by the gain from stage 4's differential input at f0, and turned into time by
the whole VCO's differential crossing slope at that point.

.. list-table:: Clock buffer's period jitter at 700 MHz, estimate (clock_noise on the circuit of commit 1b9bdf7, whose preamplifier and comparators are those of the present circuit, extracted clock buffer; the ring's cells from the model bench of the CI run of 1b9bdf7)
   :header-rows: 1

   * - Corner
     - Crossing slope (V/ns)
     - Preamplifier alone (ps)
     - Preamplifier and comparator (ps)
     - Ring's cells, model (ps)
     - Both, in quadrature (ps)
   * - tt
     - 0.83
     - 0.94
     - 1.35
     - 1.74
     - 2.20
   * - ss_cold
     - 0.76
     - 0.91
     - 1.47
     - 1.73
     - 2.27
   * - ff_hot
     - 0.83
     - 1.03
     - 1.35
     - 1.84
     - 2.28

The estimate holds the buffer at its trip point, while the ring sweeps it
through that point in a fraction of a period, so it gives the size of the
buffer's share and not a bound, and is likely high for the comparator, whose
gain below f0 has no time to build up in a crossing (design notes). By it the buffer adds about as much as the
ring's cells, the comparator more than the preamplifier, and CLK would carry about 2.2 to
2.3 ps at 700 MHz, within the stretch row's 3 ps, which counts the ring's
cells alone.

Reference input
---------------

VREF sets the replica's swing, Vsw = VDD - VREF, so the frequency moves with
it as it does with VCTRL, though about six times less. The vref bench
(``make vref``, outside CI) searches the whole VCO to 600 MHz, steps VREF by
+20 mV and then to -20 mV through the tile's 10 kohm and 1 pF, and reads the
frequency over 80 ns after 80 ns of settling at each step. The same bench
searched to 700 MHz gives the sensitivity at the jitter row's frequency.

.. list-table:: df/dVREF, whole VCO (vref on the circuit of commit 62dc804, extracted core and clock buffer)
   :header-rows: 1

   * - Corner
     - at 600 MHz (MHz/V)
     - +20 mV chord (MHz/V)
     - -20 mV chord (MHz/V)
     - at 700 MHz (MHz/V)
   * - tt
     - 329
     - 402
     - 255
     - 315
   * - ss_cold
     - 245
     - 310
     - 179
     - 232
   * - ff_hot
     - 381
     - 458
     - 304
     - 375

That is about a fifth of what the delay law gives (f / Vsw, 1.5 GHz/V at
600 MHz). The replica runs the controlled load at the whole tail current and
a 0.4 V drop, where it is saturated (its Vsg - abs(Vtp) is about 0.28 V at
tt), while the ring runs it near half that current and a 0.11 V drop, in
triode. At tt a 20 mV step of VREF moved VBP
by 2.9 mV and the ring's common-mode drop below VDD by 1.6 %, against 5 % of
Vsw (design notes).

Supply tracking. The tile derives VREF from VDD, and the supply bench holds
VDD - VREF at 0.4 V while it measures the shift s. Any change e of VDD - VREF
over 1.71 to 1.89 V adds up to K e / f to that shift, with K the larger of
the two chords, so the supply row (3 %) holds while

.. math::

   |\Delta (V_{DD} - V_{REF})| \le \frac{(3\,\% - s)\, f}{K}

.. list-table:: VREF tracking over 1.71 to 1.89 V (supply on the circuit of commit 36fbd3e, vref on that of commit 62dc804)
   :header-rows: 1

   * - Corner
     - s, supply bench (%)
     - K (MHz/V)
     - Largest change of VDD - VREF (mV)
   * - tt
     - 1.26
     - 402
     - 26
   * - ss_cold
     - 0.53
     - 310
     - 48
   * - ff_hot
     - 2.04
     - 458
     - 12.6

VDD - VREF must therefore stay within 12.6 mV over the supply range, so VREF
must follow VDD with a slope of 1 +/- 0.07. A fixed offset of VREF moves the
band by K times the offset (about 8 MHz for 20 mV), which the PLL takes up
within the control range.

Noise. Up to the replica loop's crossover (22 to 53 MHz at 550 MHz, model
table) the swing follows VREF, and a VREF noise of one-sided density S_v
(V^2/Hz) at an offset f_m modulates the frequency with density K^2 S_v
(Hz^2/Hz). The ring's own noise in the jitter estimate is white frequency
noise of density S_f, and a period averages the frequency over T = 1 / f0,
so sigma_T^2 = S_f / (2 f0^3). VREF adds less than a tenth to that density at
every offset, and so at most about 5 % to the rms jitter, while

.. math::

   S_v \le \frac{0.1 \cdot 2 f_0^3 \sigma_T^2}{K^2}

with f0 = 700 MHz, sigma_T the estimate and K at 700 MHz. This gives
46 nV/rtHz at tt, 62 nV/rtHz at ss_cold and 41 nV/rtHz at ff_hot, so VREF
must carry at most 41 nV/rtHz at the pin from the PLL's bandwidth up to the
replica loop's crossover. The tile's 10 kohm alone contributes 13 to
14 nV/rtHz, and its 1 pF rolls off what comes from the reference above
16 MHz.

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

   The drawn clock buffer, 135.2 um by 125.1 um, made by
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
  1 V. The replica's swing is 0.4 V, so that the OTA has headroom at
  1.71 V, and the ring's nodes swing about 0.18 V peak to peak.
- Tuning. The thesis tunes the loads and lets the swing follow. Here the tail
  current is tuned by a degenerated converter, and a replica half-cell with
  an OTA sets the loads for a fixed swing, so f is linear in I. The cell has
  no cross-coupled devices, since the replica loop sets the loads.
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
