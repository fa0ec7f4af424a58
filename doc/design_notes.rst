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
   (see below). We kept the stronger boost. With the clock buffer's
   preamplifier and duty-cycle loop in place, wakeup gives 111.5 ns at tt,
   130.1 ns at ss_cold and 121.4 ns at ff_hot (sign-off run).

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
ring into CLK and holds the CLK duty cycle at 50 % with a slow loop. A
resistor-loaded preamplifier on s4p and s4n amplifies the ring swing about
2.6 times and moves it 0.2 V down, below the ring's common mode near
VDD - 0.11 V. Two current-mirror comparators with swapped inputs follow it. Each
has an NMOS pair into PMOS diodes, a PMOS mirror of 3 that pulls its output up
and an NMOS mirror that pulls it down, so the output reaches both rails. All
tails are copies of the VBN diode, so every current follows the ring frequency.
Each comparator drives a chain of four inverters, and weak cross-coupled
inverters tie the chains together at nodes 1 to 3. CLK is taken from chain A.
The last stage of chain B is a copy of the CLK driver with no load (CLKB).

The duty-cycle loop compares the average of CLK with a fixed fraction of VDD
and integrates the error on TRIM. TRIM steers a 20 uA pair between the NMOS
mirror inputs of the two comparators (MA and MB), which moves the crossing of
both outputs in the same direction on CLK. The loop corrects the duty error
of CLK whatever its source, ring or buffer, within the range of that pair.

Stages 1 to 3 carry copies of the preamplifier, with gate capacitors in place of
the comparator inputs, so every ring node sees the same load.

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

- The preamplifier pair (w=6, l=0.15) puts the same gate area on each ring
  node as the two w=3 comparator gates it replaces. Its tail is 4/9 of a ring
  tail (36 uA at 700 MHz) into 16 kohm loads.
- Below the preamplifier the comparator pairs keep a positive
  drain-to-source voltage at ss_cold (14 mV at the peak of their current,
  about 0.1 V on average), where a pair on the ring nodes runs in triode.
  The PMOS diodes are w=1 instead of w=2, which halves the
  diode node capacitance.
- The preamplifier outputs swing 0.43 V at tt (1.29 to 1.72 V) for 0.16 V
  on the ring node.
- The MA and MB mirror outputs are a quarter wider than the OUTA and OUTB ones,
  because the trim pair takes 10 uA from each at balance.
- PMOS at l=0.15 leaks about 50 nA/um at ff_hot. The mirror outputs therefore
  hang from a rail gated by ENB (w=24, about 20 mV of drop), and every PMOS in
  the chains uses l=0.18.
- The NMOS mirror keeps l=1 for matching.

Duty-cycle loop
~~~~~~~~~~~~~~~

CLK is averaged through 120 kohm against a second 120 kohm to VDD, so the sense
node sits at VDD(1 + D)/2. The error pair then works at about 1.3 V of common
mode and keeps its tail in saturation at ss_cold, where a pair at VDD/2 did
not. A second RC section filters the ripple further. The reference is a
switched divider at 0.744 VDD. The averaging resistor and the error amplifier
together read about 1.3 % of duty high at tt, and the divider ratio takes that
out.

The integrator is 0.2 pF with 20 kohm in series, which puts a zero near the
pole of the sense filter. The trim pair is near weak inversion, so about
0.1 V of TRIM covers the whole correction range.

The ring starts 90 to 125 ns after EN rises, and CLK is static until then. A
static CLK would wind TRIM to one end. The loop therefore holds, with TRIM
tied to its reference and the sense node parked on the divider, until both CLK
and CLKB average above an NMOS threshold through 10 ns filters. Once released
it settles in about 30 ns at tt and 50 ns at ss_cold, where the ring starts
last, so at ss_cold part of the settling still falls in the window from 150 ns
that the benches measure. The hold switches that carry mid-rail levels rely
on their PMOS, since the NMOS is nearly off there at ss_cold. For the same
reason the trim reference sits at 1.27 V (tt) to 1.36 V (ss_cold).

Power-down
~~~~~~~~~~

With EN low the clamps pull the A output to VSS and the B output to VDD, which
holds CLK low. Small switches pull the PMOS diodes to VDD and the NMOS mirror
gates to VSS, and the gated rail opens, so no mirror conducts while VBN is at
VSS. The divider and the sense pull-up are switched off, and the trim
reference is pulled to VDD with its diode stack open.

Results
~~~~~~~

``benches/clock_buffer.sp`` drives the block with 700 MHz trapezoids through
7.5 kohm with 40 fF on each node, which leaves 0.17 V of swing near
VDD - 0.13 V as the ring gives. VBN comes from 26.7 uA in a one-third VBN
diode. The inputs run for 150 ns, the duty is measured over 20 cycles from
110 ns and the power-down current from 190 to 250 ns.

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
     - 1.854
     - -0.023
     - 50.29
     - 726
     - 1307
     - 0.12
   * - ss_cold
     - 1.768
     - -0.033
     - 51.10
     - 674
     - 1152
     - 0.13
   * - ff_hot
     - 1.937
     - -0.019
     - 49.68
     - 791
     - 1495
     - 0.13

The levels are the peaks of each cycle, so they include overshoot past the
rails. The block draws 32 uA more than the previous design at tt (1307
against 1249 uW), and 18 uA more at ff_hot.

The clk700 bench of the whole VCO gave the figures below. CLK now toggles at
ss_cold, where the comparators on the ring had stuck.

.. list-table:: Whole VCO at 700 MHz (clk700)
   :header-rows: 1

   * - Corner
     - vctrl_v
     - duty_pct
     - swing_pct
     - power_mw
   * - tt
     - 0.844
     - 50.24
     - 104.2
     - 2.75
   * - ss_cold
     - 0.903
     - 51.09
     - 105.2
     - 2.33
   * - ff_hot
     - 0.775
     - 49.94
     - 103.3
     - 3.13

The wakeup bench settles in 111.5 ns at tt, 130.1 ns at ss_cold and 121.4 ns
at ff_hot, 5 to 6 ns after VBP, while the loop is still trimming.

With the same control voltage (0.84 V, tt) the whole VCO runs at 691 MHz
instead of 679.5 MHz, so the new front loads the ring slightly less in large
signal. At the balanced point a small-signal run puts the load on the stage 1
to 3 nodes 1.7 % above that on the stage-4 nodes, and at 80 mV of
differential input the two differ by up to 4 %.

Mismatch
~~~~~~~~

We ran the whole VCO at Vctrl = 0.84 V (about 700 MHz at tt) with the 20
fixed-seed samples and measured the duty from 150 to 200 ns.

.. list-table:: Whole-VCO duty cycle over 20 samples at tt
   :header-rows: 1

   * - Clock buffer
     - Mean (%)
     - rms (%)
     - Range (%)
     - Outside 45 to 55 %
   * - comparators on the ring
     - 51.3
     - 5.1
     - 41.5 to 59.1
     - 9
   * - preamplifier (53 uA tail), no loop
     - 51.0
     - 3.7
     - 42.0 to 57.7
     - 3
   * - preamplifier and loop
     - 50.2
     - 0.7
     - 47.7 to 51.3
     - 0

The clk700 bench with its own control-voltage search gave the same picture
over the 20 samples at tt: 47.7 to 51.4 %, 50.2 % mean and 0.74 % rms.

The ring contributes little. The differential stage-4 duty of the ring itself
spreads by 1.1 % rms, and with every clock buffer device free of mismatch CLK
spread by 1.7 % rms, the ring's error times 1.6. The rest came from the buffer.
Runs with one device group left mismatched at a time put 3.7 % rms in the
comparator input pairs, 3.0 % in the PMOS diodes and mirrors, 1.6 % in the
inverter chains and keepers and 0.4 % in the NMOS mirrors.

The comparators amplify their own mismatch. At 700 MHz their outputs are slow
sine-like waves whose level is set by the balance of the up and down
currents, so a few percent of current error moves the crossing by several
percent of duty. Behind the preamplifier a 5 mV threshold shift in one PMOS
mirror still moved the duty by 0.6 %, and w=4, l=0.3 diodes made that five
times larger, because the outputs slowed down. Sizing alone could not reach
the target, so we closed the loop instead.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Duty spread under mismatch
   Nine of twenty samples fell outside 45 to 55 % (41.5 to 59.1 %), because
   the slow comparators amplify the mismatch of their pairs and PMOS mirrors.
   A preamplifier alone brought it to 3.7 % rms. A duty-cycle loop trimming
   the NMOS mirror inputs now holds it to 0.7 % rms (47.7 to 51.3 %).

Loop unstable at ss_cold without the preamplifier
   With the trim pair acting on the comparators fed straight from the ring,
   5 uA taken from MA stopped CLK at ss_cold, and the loop ran in a 45 ns limit
   cycle of +/- 6 % there. Behind the preamplifier the comparators are driven
   harder, and the loop settles at tt, ss_cold and ff_hot.

Error amplifier out of headroom
   With the sense node at VDD/2 the error pair's tail ran in triode at
   ss_cold, and the loop stopped correcting. The pull-up resistor on the sense
   node moves its common mode to about 0.75 VDD.

Wind-up before the ring runs
   In the worst sample (47.7 %) CLK toggled slowly from 30 to 90 ns, before
   the ring reached full swing, which released the hold. TRIM wound to its
   upper end, and the error amplifier, limited to 4.4 uA into 0.2 pF, was
   still bringing it back at 150 ns. A clamp of TRIM to the range of the
   trim pair would shorten that, and is not in yet. A larger error amplifier
   (w=16, l=1 mirrors) settled more slowly and widened the spread to
   0.9 % rms.

Hold switch kicks
   Gating the error amplifier's tail at release kicked the sense node by
   90 mV through the pair's gate capacitance, and an NMOS series switch on the
   sense node slowed the filter fourfold at ss_cold. The error amplifier now
   runs all the time with its inputs tied together during the hold, and the
   signal switches are PMOS-led.
