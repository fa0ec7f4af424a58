Design notes
============

These notes keep the device facts we size from and every design failure met
on the way, with its cause and fix. Figures name the bench and corner that
printed them (``signoff sim signoff/vco.toml BENCH --corner CORNER``).

Device facts
------------

The ``devices`` bench prints a constant-current threshold (100 nA times W/L at
0.1 V across the channel) at the lengths the blocks use, and the sheet
resistance of res_high_po from two lengths, so that the contact ends drop out.

==========================  ======  =======  =======
Figure                      tt      ss_cold  ff_hot
==========================  ======  =======  =======
Vtn, L = 0.15 um (V)        0.657   0.736    0.588
Vtn, L = 1.5 um (V)         0.535   0.610    0.471
abs(Vtp), L = 0.5 um (V)    0.963   1.109    0.834
abs(Vtp), L = 1 um (V)      0.995   1.126    0.880
res_high_po (ohm/sq)        325     356      288
==========================  ======  =======  =======

Note that the short NMOS has the higher threshold (the halo implant), and that
the PMOS threshold is near 1 V. Both set the headroom of the replica OTA.

Failures and fixes
------------------

Converter too weak
   A w = 4 um, L = 0.5 um converter over 10 kohm gave only 20 uA of tail
   current at Vctrl = 0.75 V (tt), because its Vgs at 6 uA was 0.69 V. We
   widened it to w = 20 um, near weak inversion, and cut the resistor to about
   5 kohm, which puts the whole VCO at 511 MHz at 0.75 V (clock, tt).

Clock buffer load moved the ring
   The ring with the replica and an ideal-free bias ran at 437 MHz at 0.75 V
   (tt), and at 405 MHz once the clock buffer and its dummy inputs loaded every
   stage. The resistor was then cut from 7 to 5 kohm. The dummies keep every
   stage at the same load, so the ring stays symmetric.

Replica loop with almost no margin
   With 0.7 pF on VBP the loop crossed 0 dB at 100 to 226 MHz, within a factor
   of two of the replica pole (about 200 MHz), and the phase margin was 11 to
   32 degrees (loop, tt). The replica stage has a gain of about 8 from VBP to
   the replica node, because the controlled PMOS is saturated at the 550 MHz
   point. We added a 3.2 pF PMOS capacitor to VDD and made the OTA pair long
   and narrow (w = 1 um, L = 2 um), which lowers its gm for the current it
   carries. The margin is 61 degrees at a 28 MHz crossover (loop, tt).

Degenerated OTA offset
   Split tails with 40 kohm between them cut the gm threefold without a DC
   drop, but the offset from the unequal drain voltages of the output mirrors
   then grew to 71 mV of swing at Vctrl = 1.2 V (loop, tt), outside the
   360 to 440 mV start-up window. We dropped the degeneration.

OTA pair in triode during wake-up
   With w = 8 um PMOS diodes the diodes dropped 1.3 V, the pair drains sat at
   0.5 V and the input on the replica side went into triode while the replica
   node was near VDD. Both halves then conducted, and VBP rose at only 5 mV/ns.
   We widened the diodes to w = 24 um at L = 0.5 um, so they sit near weak
   inversion and hold the drains at 0.75 V.

Linear OTA cannot slew VBP
   At wake-up the replica node can rise at most 0.4 V above VREF, so a linear
   OTA delivers at most gm times 0.4 V, which at a 30 MHz crossover slews VBP
   at about 5 to 10 mV/ns whatever its sizes. We added a pair with an 80:1
   width offset that steers its tail into the pull-up diode once the replica
   node is more than about 0.2 V above VREF, and an equal pair with both gates
   on VREF that leaks the same current into the other diode, so the offsets
   cancel near balance.

Slew boost faded at low current
   With the boost tails copied from VBN the boost shrank with the ring
   current, and at ff_hot and Vctrl = 0.6 V VBP took 150 ns to rise. The
   boost tails now copy the floor reference of the enable block (about
   50 uA whatever the control voltage).

Boost too weak at ff_hot
   The narrow boost device (w = 0.5 um) carries only about 12 uA with 0.35 V
   of error, so wake-up at ff_hot took 150.5 ns (sign-off run, a miss). We
   widened it to w = 2 um against w = 160 um, with 100 uA tails, and raised
   the compensation to 5 pF to hold the margin. The wakeup bench at ff_hot then
   gave 107.5 ns, and 107.6 ns at tt. At ss_cold CLK stuck low in the next
   whole run, while the ring ran at 677 MHz with the same amplitude as before.
   A whole run with the weaker boost put back stuck at ss_cold as well, since
   the searches had changed meanwhile, so the cause is in the clock buffer
   (see below). We kept the stronger boost.

VBN slow to start
   Power-down leaves the tuning mirror's gate at VDD, and the converter
   current then needs about 20 ns to discharge its 1 pF before VBN rises. A
   stack in the enable block pulls that gate down during the start window,
   and the mirror now has a gain of 3 into a full-size diode.

Phase margin at ss_cold
   With the boost in place the crossover at ss_cold rose to 41 MHz and the
   margin fell to 45 degrees (loop, ss_cold), because the OTA's gm and the
   replica gain are both highest there. About 600 ohm of high-poly resistor
   in series with the compensation capacitor places a zero near 55 MHz with
   5 pF. The least margin is then 65.6 degrees at ss_cold, 75.8 at tt and
   79.7 at ff_hot (loop).

OTA pair in triode at sf, -40 C, 1.71 V
   The pair's drain-to-source voltage is 0.4 V + Vtn - abs(Vtp) plus the
   overdrive difference, whatever its sizes, since the inputs sit 0.4 V below
   VDD and the loads are PMOS diodes. At sf cold the PMOS threshold is about
   0.5 V above the NMOS one, and the pair runs 19 to 57 mV into triode
   (loop on the crossings configuration). The loop still regulates, with a
   68 degree margin. A level shift ahead of the pair would mend it, and the
   case stays listed until then.

Clock buffer
------------

The clock buffer (``ip/clock_buffer.spice``) squares the stage-4 outputs of the
ring into CLK. Two current-mirror comparators with swapped inputs sit on s4p and
s4n. Each has an NMOS pair into PMOS diodes, a PMOS mirror of 3 that pulls its
output up and an NMOS mirror that pulls it down, so the output reaches both
rails. The tails are copies of the VBN diode (w=6, l=1.5), one third of a ring
tail, so the comparator current follows the ring frequency (27 uA at 700 MHz).
Each comparator drives a chain of four inverters, and weak cross-coupled
inverters tie the chains together at nodes 1 to 3. CLK is taken from chain A.
The last stage of chain B is a copy of the CLK driver with no load, which gives
node 3 of both chains the same load without spending another 100 fF of CV^2 f.

Stages 1 to 3 carry the same comparator fronts (pair, tail and diodes) without
the mirrors, so every ring node sees the same load.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Use
   * - s1p, s1n ... s3p, s3n
     - ring stages 1 to 3, dummy loads only
   * - s4p, s4n
     - ring stage 4, compared
   * - vbn
     - ring tail bias
   * - en, enb
     - enable, high to run, and its complement
   * - clk
     - clock output into the 100 fF tree
   * - vdd, vss
     - supply

Sizing
~~~~~~

- The input pair sits at VDD - 0.2 V below PMOS diodes, so headroom sets most
  sizes. The diodes use l=0.15 for the lowest Vsg, and the mirror outputs use
  the same length.
- PMOS at l=0.15 leaks about 50 nA/um at ff_hot. The mirror outputs therefore
  hang from a rail gated by ENB (w=24, about 20 mV of drop), and every PMOS in
  the chains uses l=0.18.
- The NMOS mirror uses l=1 for matching. At l=0.15 its mismatch alone moved
  the duty cycle by 5 % rms.

Power-down
~~~~~~~~~~

With EN low the clamps pull the A output to VSS and the B output to VDD, which
holds CLK low. Small switches pull the PMOS diodes to VDD and the NMOS mirror
gates to VSS, and the gated rail opens, so no mirror conducts while VBN is at
VSS.

Results
~~~~~~~

We ran ``benches/clock_buffer.sp`` with the corner headers and the cell file
included ahead of it. The inputs are 700 MHz trapezoids through 7.5 kohm with
40 fF on each node, and VBN comes from 26.7 uA in the VBN diode. The RC leaves
about 0.26 V of swing on the node, less than the ring's 0.4 V.

.. list-table:: Bench figures at 700 MHz into 100 fF
   :header-rows: 1

   * - Corner
     - clk_high_v
     - clk_low_v
     - duty_pct
     - idd_ua_run
     - power_uw_run
     - idd_ua_off
   * - tt
     - 1.857
     - -0.030
     - 50.11
     - 694
     - 1249
     - 0.08
   * - ss_cold
     - 1.774
     - -0.040
     - 49.78
     - 634
     - 1085
     - 0.07
   * - ff_hot
     - 1.940
     - -0.024
     - 50.28
     - 779
     - 1473
     - 0.11
   * - sf
     - 1.854
     - -0.033
     - 49.69
     - 700
     - 1261
     - 0.07
   * - fs
     - 1.860
     - -0.028
     - 50.30
     - 689
     - 1240
     - 0.10
   * - sf_cold
     - 1.768
     - -0.040
     - 49.32
     - 659
     - 1127
     - 0.08

The levels are the peaks of each cycle, so they include about 50 mV of
overshoot past the rails. CLK keeps toggling rail to rail at 1.5 GHz at ff_hot
(80 uA in the VBN diode, 2 kohm sources), and the duty cycle at 400 MHz stays
within 0.2 % of 50 % at tt, ss_cold and ff_hot. Each ring node sees about
6 fF from the cell (4 to 8 fF over corners and input state), and stages 1 and
4 match within 0.1 fF.

Mismatch
~~~~~~~~

Mismatch is the weak point. Twelve seeds at tt give a duty cycle of 50.9 % mean
and 2.4 % rms (45.3 % to 53.5 %). A sensitivity run puts most of it in the
comparator PMOS diodes and mirrors, then in the input pair. The headroom below
the diodes keeps those PMOS near weak inversion, and wider devices made it
worse in our runs because the comparator slows down. Raising the tail
current by half lowered the figure by only about 15 %. A larger ring swing or a
duty-cycle loop would be needed to bring the whole VCO within 50 +/- 5 %
under mismatch.

Comparator headroom at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator pair sits with its gates at the ring's common mode, about
0.1 to 0.2 V below VDD, and its drains one PMOS Vsg below VDD. Its
drain-to-source voltage is then VDD - Vin - Vsg + Vgs, which is negative at
ss_cold (about -0.45 V), so the pair works in triode and the comparator
outputs swing only from about 0.6 to 1.2 V at 700 MHz (a scratch run of the whole VCO at
Vctrl = 0.9 V, ss_cold). The ring's own swing at 700 MHz is about 0.16 V on
each output, well under the 0.4 V static swing, as every four-stage ring's is.
With a low level of 0.6 V the first inverter's PMOS is barely on at ss_cold, and
one chain can stay low while the keepers hold the other, so CLK sticks. Whether
it sticks depends on the state at start: it toggled in one whole run and stuck
in the next two, after changes in the replica bias and in the searches. Doubling the
comparator tails made it worse (outputs from 0.74 to 1.23 V), because the
diodes then drop more. A level shift ahead of the pair, or a second gain stage
at mid-rail, is needed, and the case stays listed until then.
