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

OTA pair without drain voltage (review V1)
   With PMOS diode loads the pair drains sit a Vsg below VDD, about 0.6 V at
   sf, -40 C, 1.71 V whatever the sizes, while the pair and boost sources sit
   a Vgs below VREF. The pair ran 19 to 57 mV into triode, the boost current
   went to VDD instead of VBP, VBP rose at 1.2 mV/ns and wakeup read 356 ns.
   The PMOS load gates now hang from NMOS source followers on the diode
   nodes, so the drains sit 0.3 to 0.45 V below VDD. The follower Vgs stays
   below abs(Vtp), so the loads stay saturated. The least saturation margin of
   the pair and boost devices is 0.57 V at sf cold and 0.72 V at tt (replica,
   schematic).

Slow VBP after the level shift
   The first level-shifted OTA slewed VBP at only 9 to 11 mV/ns. VBOOST
   charged through 80 kohm into 1.4 pF of gates, the follower gates parked near
   1.3 V at power-down with a weak sink, and the 80:1 boost steered only half
   its tail at 0.3 V of error. A 20 kohm boost reference with short copies,
   20 uA follower sinks and a 40:1 boost with a wider narrow device (w = 4,
   L = 0.15 um) give 24 to 31 mV/ns (wakeup).

Downward boost on the replica node (review V5)
   The second boost pair now has its wide device on the replica node, so it
   pulls VBP down after a control step up. At w = 160 um and L = 0.5 um its
   80 um2 of gate put a pole near 15 MHz on the replica node, and the margin
   at ss_cold fell to 46.8 degrees. At w = 40 and 1 um and L = 0.15 um the
   margin is 72.4 degrees (loop, ss_cold, schematic).

Regulation below the band (review V5)
   The old floor of 2.3 to 5 uA sits far below the 17.6 to 24 uA that the
   fixed load carries at 0.4 V, so below the band the replica swings less
   than 0.4 V and VBP rails at VDD. A floor made by two copies of the ring's
   fixed load in series put 21 to 44 uA into every tail and kept the loop
   regulating from 0.3 V at every corner. It follows the supply as the fixed
   load does, though, and the whole-VCO supply bench then moved by 11.1 to
   11.5 % over 1.71 to 1.89 V against the 3 % limit. A floor device that
   shared the converter's degeneration, so that it faded in the band, still
   moved the tail current by 3.5 % at tt. The floor is now a twentieth of the
   boost reference (about 7.5 uA in every tail). The replica regulates from
   the step where the tails exceed the fixed load's current, below every
   corner's 400 MHz crossing, and loop fails on any step above that one that
   does not cross 0 dB. The downward boost brings VBP back after a step from
   below the band (lockin).

Compensation after extraction
   With the extracted core the least margin fell from 72.4 to 50.6 degrees at
   ss_cold (Vctrl = 0.7 V, crossover 37 MHz). A longer zero resistor raised
   the crossover and cut the margin to 28 to 48 degrees, and a shorter one
   gave 44 degrees. The compensation capacitor went to w = 45 um (about
   5.6 pF), drawn as four fingers of 11.25 um, which gave 66 degrees at ss_cold
   and 78 at tt (loop, extracted core). It later went to five fingers (see
   below).

Margin at the first regulating steps
   At sf, -40 C, 1.71 V the loop crossed at 43 MHz at Vctrl = 0.7 V, on the
   replica node pole (about 42 MHz at that current) and just below the zero
   of Rz and Cc (46 MHz), and had 58.7 degrees. Steps of 20 mV found 58.5
   degrees at 0.68 V there and 59.8 at 0.72 V for ss with low resistors,
   which the 0.1 V steps of loop had hidden. Above the zero the loop gain is
   the OTA gm times Rz times the replica gain, so the capacitor sets the
   crossover only at the lowest steps. Three changes were tried at sf cold
   (loop and wakeup, extracted core):

   - Rz from l = 4 to 6 um (about 880 ohm): 59.9 degrees at 0.7 V, and the
     higher steps fell to 50.8 degrees (53.8 at ss_cold).
   - Boost pairs from 40:1 to 80:1, halving the gm of their leak: 64.3
     degrees, but VBP slewed at 12 to 15 mV/ns and wakeup read 99.7 ns at
     ff_hot.
   - Cc from four to five fingers (about 7 pF): 67.5 degrees at sf cold and
     68.4 with low resistors (67.4 and 68.3 at 20 mV steps from 0.58 to
     0.88 V, and 74.9 at ss_cold), with wakeup 10 to 15 ns slower. Six fingers gave 74.5 degrees at a larger cost in
     slew. Five fingers were kept.

Contact stacks off the grid
   When the core grew by one capacitor finger, the rail contact stacks were
   centred between 5 nm grid points, and snapping each edge gave 0.165 um
   cuts and spaces, which failed DRC. The first centre of a stack is now put
   on the grid.

Band moved by the floor and by the drawn core
   The large floor raised f(0.75 V) at tt from 473 to 677 MHz on the
   schematic, and the drawn core then lowered the frequency by about 22 %,
   because the ring nodes carry 12 to 20 fF of wiring against the 3 to 5 fF
   estimated. With the small floor back, a 2.5 kohm converter resistor gave
   554 MHz at 0.75 V (clock, tt, extracted core), but the ring stopped at
   Vctrl = 1.2 V at tt and ff_hot (band_top read 0 MHz), because the tails
   then carry more than the loads regulate. The converter is now twice as
   wide (w = 40 um) over 5 kohm. It gives 467 MHz at 0.75 V and 1043 MHz at
   1.2 V at tt, and 1243 MHz at 1.2 V at ff_hot (clock and band_top,
   extracted core). The band therefore sits above the plan's 550 MHz at
   0.75 V, which osc_typ (400 to 700 MHz) allows.

Ring started from rounding (review V2)
   The start pulse fired about 2 ns after EN while the tails were still off,
   so the ring grew from the simulator's rounding. A 40:1 pair in the enable
   block now pulls about 10 uA from s1n while the replica node is above VREF,
   and fades as the loads regulate and the ring gains. start_kick, with 1 uA
   drawn from either side of stage 1 from 11 to 21 ns, moves the start by
   0.23 ns (tt, schematic). Note that this test does not separate the design
   from one without the pair. With the pair's tail grounded the spread was
   0.006 ns, because the clock buffer's own asymmetry seeds the ring the same
   way every time. With 1 uA held on one node from 11 ns to the end of the
   run the start moved by 3.0 ns with the pair and 4.7 ns without it, and a
   pair that keeps 3 uA at balance gave the same 3.0 ns. The start is
   repeatable in simulation, but a microampere held on a ring node while the
   ring gains still sets its phase.

Start imbalance left the phase to a disturbance (start_kick)
   The 40:1 pair drew up to 9 uA from s1n and faded over about 10 ns as the
   replica node came down to VREF. It gave only 0.8 uA when the ring began
   to grow, and with 1 uA held on either ring node from EN the two runs
   started 0.38 of a period apart at tt. The pair now drives a comparator
   that cuts 10 uA from s1n in one step of about 0.1 ns. start_kick holds
   1 uA on either side from EN and requires the two runs' stage 4 to be
   within a quarter period of each other once both run at full swing. On the
   merged circuit they are 1.3, 1.6 and 1.0 degrees apart at tt, ss_cold and
   ff_hot, and a copy without the kick switch is 149 degrees apart at tt
   (start_kick, extracted core).

   - The first test of this kick compared the sign of the first stage 4
     swing larger than half the final amplitude. At ff_hot the ring grows by
     only about 10 % a half cycle near that level, so one run crossed it at
     -91.6 mV and the other peaked at -89.2 mV and crossed on the next, positive
     half cycle, although the two waveforms stayed within 3 mV of each other.
     The test now compares the phase of the running rings.

   - A first cut mirrored the pair's narrow side through a PMOS diode. At
     ss_cold the diode sat at 0.58 V against a 0.56 V tail, xst1 was in
     triode, and a 3.5 uA load never tripped. The narrow drain now carries a
     PMOS current-source load directly.
   - With a 2.5 uA load and a long first inverter the step came at 49 ns at
     ss_cold, after the ring had begun to grow, and the runs were 30 degrees
     apart. A 4 uA load and a first inverter at l = 1 um move the step to
     44.9 ns, and the runs agree within 1 degree.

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
Small inverters tapped off nodes 1 and 2 of each chain give the hold and the
gate flip-flop their A2, A3 and B3, so that the wire to them stays off the
cross-coupled nodes.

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
- The MA and MB mirror outputs are 37 % wider than the OUTA and OUTB ones,
  because the trim pair takes 20 uA from each at balance (700 MHz, tt).
- PMOS at l=0.15 leaks about 50 nA/um at ff_hot. The mirror outputs therefore
  hang from a rail gated by ENB (w=24, about 20 mV of drop), and every PMOS in
  the chains uses l=0.18.
- The NMOS mirror is l=0.5, a compromise between matching and the speed it
  needs at sf, -40 C (see Drawn clock buffer).
- The comparator tails are half a ring tail (54 uA at 700 MHz, tt), and the first
  inverter of each chain is twice what the fanout rule gives. Both were raised
  for the wiring of the drawn block, and the node-1 keepers were widened with
  the first inverter (see Drawn clock buffer).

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
0.1 V of TRIM covers the whole correction range, and its tail is 3/8 of a
ring tail.

The loop holds, with TRIM tied to TRIMREF and the sense node parked on the
divider, and CLK stays low, until a switched-capacitor pump has counted about
ten cycles of chain B and an RC filter charged from EN has crossed the same
NMOS threshold, about 13 ns after EN. Both are emptied while EN is low.
The filter from EN waits on no duty, but the count needs chain B to toggle
with the duty that the loop has not yet trimmed.
The CLK driver is a NOR of node 3 of chain A and GATE, and GATE comes from a
master-slave flip-flop clocked by the taps A2 and A3, so it changes only early
in a low phase of CLK and the first pulse is whole. The release is latched
while EN is high, and the loop itself follows about 15 ns later, once the
sense filter has normally settled on the running CLK. If the ring stops with EN high,
a timeout on the edges of chain B empties filter B, sets IDLE, which arms the
hold again, and gates CLK low within a few ns, and the restart is released as at
wake-up.
TRIMREF runs on 25 uA, ten times the error amplifier's offset current, so
the hold does not pull it. The hold switches that carry mid-rail levels rely
on their PMOS, since the NMOS is nearly off there at ss_cold.

Power-down
~~~~~~~~~~

With EN low the clamps pull the A output to VSS and the B output to VDD, which
holds CLK low. Small switches pull the PMOS diodes to VDD and the NMOS mirror
gates to VSS, and the gated rail opens, so no mirror conducts while VBN is at
VSS. The divider and the sense pull-up are switched off, and the trim
reference is pulled to VDD with its diode stack open.

Results
~~~~~~~

``benches/clock_buffer.sp`` drives the block from the ring's own stage 3 and
4 delay cells, with tuning, enable and core at Vctrl = 0.85 V and the buffer on
its own supply source. At tt it gave 713 MHz, a worst-cycle duty of 50.08 %,
CLK levels of 1.867 and -0.025 V, 814 uA running and 1.16 uA with EN low
(schematic). The duty-loop bench (``benches/duty_loop.sp``) opens the loop at
the sense input of the whole VCO at Vctrl = 0.85 V and reads ten 8 mV tones
from 5 to 50 MHz. It gave 71.4 degrees at 9.1 MHz (tt, 713 MHz), 51.0 degrees
at 12.7 MHz (ss_cold, 574 MHz) and 68.6 degrees at 6.7 MHz (ff_hot, 860 MHz).
The whole-VCO figures are in the README.

Mismatch
~~~~~~~~

The runs below led to the loop, and predate its present hold. We ran the whole VCO at Vctrl = 0.84 V (about 700 MHz at tt) with the 20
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
   still bringing it back at 150 ns. The hold now lasts until the ring runs
   (see below). A clamp of TRIM was tried and removed: PMOS diodes between
   TRIM and TRIMREF sat at the error amplifier's own floor below and above
   VDD above, a tight clamp needs a window comparator, and a weak-inversion
   current clamp cut the integrator's DC gain to 2 to 15. The trim range is
   therefore bounded by the hold alone (listed as pending).

Hold switch kicks
   Gating the error amplifier's tail at release kicked the sense node by
   90 mV through the pair's gate capacitance, and an NMOS series switch on the
   sense node slowed the filter fourfold at ss_cold. The error amplifier now
   runs all the time with its inputs tied together during the hold, and the
   signal switches are PMOS-led.

Runt and stray CLK pulses at wake-up (review V6)
   CLK followed the comparators from EN, which switched once at enable, and
   the ring's first cycles ran fast, so clock at tt counted four runts: a
   2.15 ns stray at 10.7 ns and pulses of 0.54 to 0.81 ns at ring start. The
   gated NOR driver and its flip-flop hold CLK low until the ring runs, and
   the narrowest pulse after EN is now 49 % of the final period. At 550 MHz
   the stray pulse is wider than 40 % of the period, so runt_count also
   counts a high pulse followed by more than four periods of low.

Hold pulled TRIMREF (review V4)
   The 2.5 uA diode stack was moved by the error amplifier's current through
   the hold switch, so TRIM settled 8 mV off and CLK went from 51.0 to 57.9 %
   after release. The stack now carries 25 uA, and TRIMREF moves 1.4 mV at
   release against 19 mV before.

Release before the sense filter settled
   In the first cut of the gate the sense node was near VDD/2 at release,
   TRIM dropped 55 mV and the duty overshot to 51.2 %. The loop now follows
   the gate release through an RC and a latch, about 15 ns later.

Gate flip-flop stuck
   With keepers at L = 1 um the master reached only 0.63 V and CLK never
   started. The keepers are now L = 4 um, about a twentieth of the switches
   that write them, and the switches and the READY inverter are wider.

Sense parked on REF pulled REF
   Parking SENSE1 on the divider pulled REF to 1.107 V, and was dropped. REF's
   capacitor went from 0.3 pF to 80 fF, so REF settles within about 30 ns of
   EN.

Activity filters left charged
   The wakeup bench enables twice, 50 ns apart, and the 20 ns activity
   filters were still charged at the second enable. CLK then started before
   the ring had settled, and its first pulses were 38 % of the final period
   (runt_count 1 at tt and ss_cold). A switch now empties filter A while EN
   is low, where A2 sits low, and the filters are 40 ns, so CLK waits longer
   for the ring to settle. A second switch on filter B drew 10 uA in
   power-down, because CLKB is held high there, and was taken out.

Offset from the gated driver
   The header PMOS slows the rising edge of CLK, and the duty settled at
   50.59 % (tt) and 51.05 % (ss_cold). The divider went from 0.744 to
   0.741 VDD.

CLK released in the ring's first cycles (review V6)
   The comparators sit static and unbalanced until the ring runs, so the
   level filters on A2 and CLKB were both charged, one before and one after
   the comparators settled, and filter B was also left charged from
   power-down. At ss_cold the hold released at 25 ns, and CLK started on the
   ring's first cycles at 0.80 of the final period, with a first pulse of
   38.9 % of it. Filter B now counts chain B cycles with a switched-capacitor
   pump and is emptied while EN is low, so the hold releases after about 9 to
   12 cycles.

   - A NOR of B3 and ENB feeding the old filter emptied it, but CLKB stays
     high for 20 to 30 ns after EN at ff_hot, and the release came only at
     92 to 100 ns.
   - An NMOS share switch alone stopped the count near 0.85 V at ss_cold,
     against an IDLE threshold near 0.72 V. It is now a transmission gate.

Trim clamp by offset pairs (review V4, third attempt)
   Two source-coupled NMOS pairs referenced to TRIMREF, each on an 8.8 uA VBN
   tail, one sinking current from TRIM above the window and one making the
   error amplifier push current into TRIM below it. In a DC bench of the
   error amplifier at tt with +/- 60 mV at its input, TRIM - TRIMREF spanned
   -0.75 to +0.47 V at a peak gain of 65 without the clamp, -0.36 to +0.28 V
   at a gain of 9.2 with it, and -0.54 to +0.40 V at a gain of 15.7 with
   l = 8 um devices. At balance each pair leaks I exp(-window / n Vt), which
   competes with the amplifier's own output conductance of about 0.4 uS, so
   keeping even half the gain needs a window of 0.25 V or more. A series
   clamp has no headroom: an NMOS would need its gate near 2.0 V, and a PMOS
   for the lower bound about 0.1 V at ss_cold. With the diode clamp and the
   weak-inversion current clamp above, this is the third attempt, and the
   trim range stays bounded by the hold alone.

Hold latched released through a ring stall (review W3)
   With EN high and Vctrl dipped from mid-band to 0.3 V for 250 ns through
   1 kohm into 10 pF, the ring stopped and CLK stayed high for 258 ns, while
   the duty loop wound TRIM 0.56 V above TRIMREF. The hold stayed released
   until EN fell, and neither filter drops while A2 and B3 sit high. When
   the ring came back the stall bench counted five runts and a shortest
   period of 0.76 of the final one at tt, and two runts and 0.82 at ff_hot.
   Returning from Vctrl = VDD at ff_hot, the ring paused for 14 ns and CLK
   then carried a 0.21 ns pulse. The loads do not starve at VDD at tt or
   ff_hot, where the ring runs at 1.07 and 1.31 GHz.

   STALL now times out on the falls of B3. It is pulled up through
   280 kohm, and every fall shares it with a sink capacitor emptied while B3
   was high, so it sits at 0.14 V (tt) and 0.16 V (ff_hot) at 550 MHz and at
   0.17 V at 400 MHz at ss_cold (stall_margin), and crosses 0.7 V about 9 ns
   after the last fall. It empties filter B, the release latch holds on
   filter B instead of EN, and while the hold is armed the gate flip-flop's
   master is cleared and GATE set at once, because a ring stopped with A3
   low does not clock the flip-flop. CLK goes low 30 ns (ff_hot) to 47 ns (tt)
   after the last edge, in copies of the stall deck with a slow control ramp
   and with a 40 ns dip. The stall bench then counted no runt in either case at tt and
   ff_hot, with a shortest period after the dip of 0.999 and 1.000 of the
   final one.

Short last pulse of a dying ring
   Once the ring layout was made symmetric (see Drawn core), the stall bench
   counted one runt at ff_hot in the step from VDD. Vctrl fell faster than
   the replica loop raised VBP, and the stage 4 swing decayed from 76 mV to
   below 1 mV within 7 ns. The comparators followed it down to about 6 mV,
   where their offset, with TRIM 31 mV from TRIMREF, cut the last high pulse
   to 0.16 ns against the 0.30 ns allowed at the 1.33 GHz the ring ran above
   the band. Before the layout change the same pulse was 0.38 ns. No edge
   timeout can gate such a pulse, because the edges have not stopped yet. The
   node-1 keepers went from L = 0.5 and 0.3 um to 0.15 and 0.18 um, which
   gives the chains hysteresis: the last high pulse is then 0.46 ns, and CLK
   stays low until the ring has restarted. clk700 printed 50.15, 50.94 and
   49.51 % of duty at tt, ss_cold and ff_hot, as before, and 49.21 to
   51.34 % over the 20 mismatch samples at tt.

Drawn core
----------

``layout/core.py`` draws the core with klayout.db: the four delay cells and
the replica in one row, in one orientation, between dummies, each input pair
and controlled load common-centroid (AABBBBAA) with the tail or VDD at both
ends, the tails in one line, and the stage 4 to stage 1 return wires 54.9 um
each. The OTA mirrors are common-centroid, the OTA pair
and the NMOS mirror interdigitated, and each boost pair has its small device
between the two halves of the large one, every group with dummies at its
ends. The compensation resistor is the first drawn res_high_po of the
project. ``layout/plot_layout.py`` draws ``doc/core_layout.png``.

.. image:: core_layout.png

Ring node wiring
   The schematic estimated 3 to 5 fF of wiring on each ring node, and the drawn
   core has 12 to 20 fF, coupling included. Extraction lowered f(0.75 V) at tt
   by 21.8 % (643 to 503 MHz), and the converter resistor was set again with
   the extracted core (see above).

Return wires side by side
   s4p and s4n first ran on neighbouring lanes with 6.2 fF between them, which
   counts twice because they swing in antiphase. Lanes at opposite ends of the
   group brought it to 2.1 fF, and an order with no stage's two outputs side
   by side took the same-stage coupling from 3.2 to 2.2 fF.

Uneven ring nodes (review W5)
   Each n output held both end strips of its pair and of its controlled load
   (3.6 against 2.4 um2 of drain in each), and its lanes ran longer, because
   the next pair's inn gate bar is contacted at the far end of that pair. The
   extracted wiring was 12.4 to 16.7 fF on the p nodes against 15.3 to
   20.0 fF on the n nodes. The pair and the controlled load now have the
   tail or VDD at both ends and each output on two inner strips, so every
   ring node carries 5.32 um2 of drain. Both outputs of a stage run over the
   same span on each lane, and the inp pad of every pair gets a dead-end
   column as deep as the inn pad's. With those two alone, the lane order of
   the previous layout left stage 2 at 10 % and stage 4 at 9.8 %, because
   the lanes' neighbours differ. We extracted the layout for the lane orders
   with no stage's two outputs side by side, about a thousand, and kept the
   best: 13.95 to 14.64 fF on stages 1 to 3 and 18.35 and 18.66 fF on
   stage 4, within 1.7 % in every stage. It also cuts the coupling between
   the two return wires to 1.3 fF and between the outputs of a stage to 1.1
   to 1.8 fF. ``make build`` prints the sums and fails above 5 %. With the
   smaller n drains the ring runs at 476.4 MHz at 0.75 V, against 467.1 MHz
   before (clock, tt).

Slips caught by the checks
   - li1 cut off at the edge of narrow diffusion failed Magic's li.5 rule, so
     li1 now runs past the diffusion.
   - Two columns of one net meeting on a lane 50 nm apart drew overlapping
     vias, which failed via.1a_b. They share one via now.
   - The NMOS mirror of the OTA was drawn at half width, which LVS caught.

Drawn clock buffer
------------------

``layout/clock_buffer.py`` draws the clock buffer with the primitives of the
core in four bands, each two device rows about a channel, stacked from the
bottom: the hold group, the two inverter chains, the comparators and the
preamplifiers. The two filter resistors of the hold and the 300 um pull-up of
the stall timeout lie under the hold group, and the long resistors of the duty
loop over the preamplifiers, as straight segments that LVS merges in series.
Met3 risers join the channels. The block is 135.2 um by 125.1 um, and
``layout/plot_layout.py`` draws ``doc/clock_buffer_layout.png``.

.. image:: clock_buffer_layout.png

Matching:

- The four preamplifiers are one slot drawn four times, with stage 4 on the
  axis over the comparators. Each pair is AABBAABB with its tail strips at both
  ends, which maps one input onto the other under a half turn, so both inputs
  have the same bar, drains and met1 column. Dummies stand at both ends.
- The comparator pairs are AABBAABB on each side of the axis, with dummies at
  their ends. The trim pair (AABBBBAA, common-centroid) stands on the axis in
  the row above them, the error-amplifier pair is ABBA, and the trim reference
  mirror ABBAABBA.
- The comparators, both chains with their keepers and taps, and the lanes they
  use are drawn about one axis, side B the mirror image of side A. Each lane
  of the chain channel holds nets that switch in phase, and its mirror image is
  the lane as far from the other edge.
- The hold, the gate flip-flop, the stall re-arm and the loop release are one
  group, listed column by column in the script. The flip-flop stands under
  chain A, the hold under chain B, the re-arm after the hold and the release
  at the far right.

The stall timeout rests on the ratio of the STALL and SINK capacitances, so
the re-arm keeps their wiring short. Each capacitor stands over its switches,
the STALL capacitor and the emptying switch share one gate column, and the
two switches of SINK share its drain strip. The pull-up runs in four 75 um
lines in two bank rows, with its STALL end under the re-arm, and the master
clear and the GATE set share a column of the flip-flop.

The extraction adds the wiring below to each ring input, besides the gate of
its preamplifier pair (``signoff extract layout/extract.toml clock_buffer``,
coupling included):

==========  ========  ========
Stage       p (fF)    n (fF)
==========  ========  ========
1           1.79      1.82
2           1.78      1.78
3           1.76      1.78
4           1.88      1.90
==========  ========  ========

Stage 4 carries 0.1 fF more, from the risers of its outputs. Inside the block
the comparator outputs carry 5.4 and 5.5 fF, and the chain nodes 1 to 3 carry
15.2, 12.3 and 14.3 fF on side A against 15.1, 12.3 and 14.4 fF on side B.
STALL carries 7.9 fF of wiring beside its 75 fF capacitor, and SINK 4.7 fF
beside its 150 fF. At 400 MHz at ss_cold STALL peaks at 0.162 V, against
0.17 V in the schematic (stall_margin, ss_cold, drawn clock buffer and core).

Comparator nodes too heavy
   The first drawing kept the comparators and chains in separate bands with
   the preamplifiers apart, and each preamplifier output carried 20 to 22 fF
   of wiring against none in the schematic. At Vctrl = 0.9 V (735 MHz, tt) the
   outputs swung 0.31 V instead of 0.61 V, OUTA and OUTB stopped short of the
   rails, and CLK dropped cycles (whole VCO held at that control voltage for
   200 ns, a run outside the benches). The comparators now hang below the
   preamplifiers across one rail, their pairs stand on the axis under stage 4
   and are reached from a channel of their own, and the diodes and mirrors
   stand under the nodes they load. The preamplifier outputs carry 11 fF.

Duty from coupling in the chains
   With the loop held, CLK then ran at 66 % duty (the same run), while the
   schematic with the same wiring as capacitors to ground ran at 50 %, and so
   did the extraction with its coupling capacitors moved to ground. Each
   stage's gate column stood 0.6 um from its output strip over both rows, and
   the lanes of consecutive stages lay side by side. The output strips now
   stand at the far end from the gate column, and the chain lanes hold nets
   that switch in phase. The duty with the loop held came to 50.4 %.

CLK stuck above 1 GHz and at ss_cold
   At Vctrl = 1.2 V (tt, 1.04 GHz, a run as above) chain A stopped switching
   and the hold never released, which the tune bench would read as a stalled
   ring, and at ss_cold the clk700 search found no CLK from Vctrl = 0.9 V up
   (clk700, ss_cold). The wire from chain A to the hold group put 20 fF on
   A2 against 11 fF on B2, and node 1, driven by the smallest inverter, did
   not reach VDD while OUTA stayed 0.4 V above VSS. Runs of the schematic with
   the drawn loads as capacitors stuck the same way, and balancing the chains
   at the larger load did not help. Three changes clear it:

   - the hold and the flip-flop take A2, A3 and B3 from taps, and chain B
     carries the mirror image of the taps;
   - the first inverter of each chain is doubled (w = 0.84 and 2 um) and
     drawn beside the comparator outputs, so that OUTA stays in their rows;
   - the comparator tails carry half a ring tail instead of a third.

   CLK then follows the ring at Vctrl = 1.2 V at tt (1.04 GHz), ss_cold
   (0.86 GHz) and ff_hot (1.23 GHz) (runs as above), and clk700 reads 50.43 %
   at tt, 51.23 % at ss_cold and 49.78 % at ff_hot with 3.92 mW at tt (clk700,
   drawn clock buffer and core). The drawing before these changes read 50.51 %
   and 3.73 mW at tt. The tune bench puts 400 and 700 MHz at 0.722 and 0.880 V
   with 1.82 % linearity error at tt, at 0.796 and 0.953 V with 2.00 % at
   ss_cold, and at 0.651 and 0.805 V with 1.59 % at ff_hot, with CLK running up
   to 1.2 V. Wakeup at tt settles in 65.8 ns with
   no runt pulse.

Short last pulses with the drawn chains
   With the re-arm drawn and the node-1 keepers at w = 0.42 um, the stall
   step at ff_hot counted four runts. As the ring died after the step from
   VDD, CLK carried high pulses of 0.25 to 0.28 ns against the 0.31 ns
   allowed (stall, ff_hot). The keepers' hysteresis had been set against the
   single first inverter of the schematic, and the doubled first inverter of
   the drawn chains, with 15 fF of wire on node 1, overrode it. The offset
   that cuts the pulses comes from the trim reference. TRIMREF follows the
   VBN current and fell 96 mV in the 20 ns after the step, while the
   integrator held TRIM, so the trim pair saw up to 70 mV. In a copy of the
   stall deck at ff_hot the last high pulse was 0.15, 0.38, 0.37, 0.33 and
   0.11 ns with keepers of w = 0.84, 1.0, 1.1, 1.26 and 1.68 um, because it
   depends on where in its cycle the dying ring leaves the latch's window and
   not smoothly on the width. The node-1 keepers are now w = 1 um, as wide as
   the first inverter's NMOS. The stall bench then counted no runt at tt or
   ff_hot, with a last pulse of 0.324 ns at ff_hot, a margin of 6 %, and a
   shortest period after the dip of 0.994 (tt) and 1.000 (ff_hot) of the
   final one (stall, tt and ff_hot). STALL still times out after the ring
   stops. When the ring restarts with TRIM wound low, CLK can sit high for
   about 20 ns until the gate closes, and the restart is then released as at
   wake-up.

   With the wider keepers and the drawn re-arm, clk700 read 50.41, 51.17 and
   49.77 % at tt, ss_cold and ff_hot with 3.93 mW at tt, and its records
   show a first pulse of 0.66 to 0.67 ns at each corner (clk700). The clock bench read 470.4 MHz and
   49.96 % at tt with no runt (clock, tt), and wakeup settled in 65.9 ns with
   no runt (wakeup, tt). Above the band the first pulse after the release is
   shorter. At Vctrl = 1.2 V at tt (1.06 GHz) it was 0.16 ns, and 0.37 ns in
   a copy of that run with the narrow keepers. CLK followed the ring at 1.2 V
   at tt (1060 MHz) and ss_cold (872 MHz) (clock at Vctrl = 1.2 V, runs
   outside the rows).

Merged fingers drew the mismatch of one finger
   CI on commit 0afaa0d failed duty_mismatch: at tt samples 1 and 3 the
   clk700 deck found no CLK edge, and sample 6 read 59.0 %. In sample 1 the
   ring ran, but OUTA swung 0.04 to 1.32 V with 29 % duty and OUTB 0.39 to
   1.76 V with 74 %, neither chain toggled, filter B counted nothing and the
   hold never released, so TRIM stayed on TRIMREF and CLK low for good. The
   preamplifier alone put 154 mV of offset on its 369 mV output swing. The
   cause was ``layout/merge_fingers.py``: it wrote a merged device with m = N,
   and the kit's models divide the threshold mismatch by sqrt(l w mult), with
   mult left at 1, so each merged device drew the spread of a single finger,
   twice too wide for the four-finger pairs. It now writes mult = N as well,
   which gives the spread of the mean of N fingers drawn apart. In copies of
   the clk700 deck at 700 MHz with READYLATE tied low, so that TRIM stays on
   TRIMREF (12 seeds, tt), the untrimmed duty common to both chains, the mean
   of OUTA's duty and 100 % less OUTB's, spread 48.9 +- 8.7 % before and
   49.8 +- 4.0 % after, and sample 1 read OUTA 45.8 % and OUTB 64.9 % with both
   chains toggling. clk700 with its 20 samples then read 48.4 to 51.9 %
   (0.87 % rms) at tt.

A slow READY: a late re-arm and a cut first pulse
   Two faults had one cause. IDLE was pulled down by the two filters'
   transistors and up by a weak PMOS, and the latch that held it low was
   gated by filter B, which at the release has only just crossed. READY
   therefore rose over about 1.2 ns at ss_cold and sagged while the gate
   flip-flop's master passed it, so the master could be caught part-way and
   GATE opened late in a high phase. wakeup at ss_cold counted one runt, a
   first pulse of 0.50 ns against a 1.81 ns period (wakeup, ss_cold, commit
   b1011ba); in a copy of that deck with more vectors saved the same pulse
   was whole, so whether it is cut depends on where READY lands in the
   cycle. At a re-arm the timeout emptied filter B, but IDLE then rose only
   through the weak PMOS, so READY fell 20 to 40 ns later, often after the
   ring had restarted, and GATE was set part-way by READY mid-pulse. Copies
   of the stall deck with dips of 10 to 40 ns counted runts at 18 and 20 ns
   (tt) and 15 ns (ss_cold) on commit 0afaa0d.

   The fix makes both events one edge:

   - STALL drives an inverter, STALLB, with a weak PMOS back onto STALL, so
     once it crosses the threshold it goes to VDD at once;
   - STALLB sets IDLE through a w = 2 um PMOS, over the latch, and sets GATE
     directly, which is safe because CLK has then not moved for the timeout;
     EN low sets GATE too. READY no longer sets GATE;
   - the IDLE latch is held by EN instead of filter B, so it is strong at the
     release;
   - the master's keepers are l = 1 instead of 4, and the master's pull-down
     and the slave's NMOS are w = 2, so GATE opens within half a low phase.

   With the drawn change, wakeup counted no runt at tt, ss_cold and ff_hot
   and settled in 65.9, 64.1 and 81.2 ns (wakeup), the stall bench's three
   cases counted none at tt and ff_hot, and at ss_cold only the step back
   from VDD kept its runt, which the re-arm does not touch (stall; see
   signoff/pending). With the final sizes below, make dips (10 to 40 ns in
   2 ns steps) counted no runt at tt and ff_hot, with a shortest period of
   0.995 and 0.9998 of the final one, and 3 at ss_cold, through the 10 and
   12 ns dips, where the ring slows without stopping and STALL never fires
   (signoff/pending). Above the band the first pulse is now whole: at
   Vctrl = 1.2 V it is 0.40 ns of a 0.94 ns period at tt, 0.52 of 1.16 ns at
   ss_cold and 0.34 of 0.82 ns at ff_hot, with no runt (clock at that control
   voltage, outside the rows), where it was 0.16 ns at tt before. Emptying filter A on the timeout as
   well, so that a restart waits as long as a wake-up, made the wake-up at
   ss_cold 33 ns slower (95.0 against 62.3 ns, in a run with the change
   added to the extracted netlist), because STALL stays high until the ring
   runs, and was left out.

Trim pair out of range under mismatch
   With the re-arm above drawn, clk700's 20 samples at tt read 45.0 to
   52.8 % (1.85 % rms), two of them within 0.7 % of the lower limit, where
   the run before it had read 48.4 to 51.9 %; the added devices change every
   sample's draw. In sample 9, at 45.0 %, TRIM sat 123 mV below TRIMREF, where
   the trim pair has steered nearly its whole tail, so the loop had run out of
   range. A copy of that deck with two more vectors saved settled at 51.2 %
   with TRIM at the same place, so near the end of its range the loop's
   settled duty is not even repeatable. A trim tail of half a ring tail
   (w = 9 um) with MA and MB mirrors of w = 4.48 put the 20 samples at 48.6
   to 51.6 %, but it wound the loop up twice as far in short stalls: the
   stall bench's short dips counted 7 runts at ss_cold and its step case 6,
   and at ff_hot the step case cut a 0.14 ns pulse (stall at both corners,
   on commit 41a3c9f). The trim tail is now 3/8 of a ring tail (w = 6.75 um,
   40 uA at 700 MHz), with MA and MB mirrors of w = 4.11, which still cover
   the pair's standing current.

Comparators short of the rails with slow NMOS and fast PMOS
   At the sf, -40 C, 1.71 V crossing, wakeup at 550 MHz read 99.3 ns with 3
   runts once the re-arm above was drawn, and 393 ns with 41 runts with the
   half-tail trim pair (wakeup, sf_cold, benches/crossings.toml). OUTA and
   OUTB swung only 0.52 to 1.40 V there, chain B's edges came and went, and
   STALL timed out while the ring ran, so the hold re-armed again and again
   (a copy of that deck with the clock buffer's nodes saved). MA and MB are
   the slow nodes: each NMOS mirror had 4 um2 of gate at l = 1 on a slow,
   cold NMOS, so it neither turned off in a low phase nor fully on in a high
   one. The mirrors are now w = 1, l = 0.5, the same ratio at a quarter of the
   gate area. Their mismatch doubles: with the quarter-tail trim pair,
   clk700's 20 samples then read down to 42.96 % (sample 13), which set the
   trim tail above.

   We tried three trim tails with the mirrors at l = 0.5 (runs with the drawn
   buffer at each size):

   ============================  ===========  =============  =============
   Trim tail, MA and MB width     a quarter,   3/8, 4.11      a half, 4.48
                                  3.74
   ============================  ===========  =============  =============
   duty_mismatch at tt (%)        42.96-51.89  48.28-51.90    48.74-51.81
   stall step runts, ss_cold      0            1 (0.439 ns)   1
   stall step runts, ff_hot       1 (0.24 ns)  0              not run
   stall short-dip runts, ss_cold 0            0              25
   wakeup at sf_cold (ns, runts)  81.5, 0      71.6, 0        71.4, 0
   ============================  ===========  =============  =============

   With 3/8, the duty-loop bench (tones now from 2.5 to 25 MHz, since the
   drawn loop crosses below 5 MHz) read 80.5 degrees at 4.4 MHz (tt), 74.8
   degrees at 5.9 MHz (ss_cold) and 93.3 degrees at 3.3 MHz (ff_hot)
   (duty_loop). The step case's one runt at ss_cold stays open in
   signoff/pending.

No CLK under mismatch at ss_cold
   Rows of 16 fixed-seed samples at ss_cold and ff_hot found that the
   untrimmed comparators can keep CLK from starting. At ss_cold, clk700
   found no CLK in samples 1, 2, 15 and 16: their trials at Vctrl = 1.0 to
   1.2 V (785 to 870 MHz) saw no CLK edge in 150 ns, so the search never
   bracketed 700 MHz. The other twelve read 49.42 to 52.29 % and ff_hot 47.58
   to 50.88 %. The wake-up at 550 MHz settled in up to 130.1 ns and counted 8,
   13 and 14 runts in samples 2, 15 and 16 (clk700 and wakeup, 16 samples,
   commit e57cab3).

   Copies of the deck at Vctrl = 1.0 V (ss_cold) with READYLATE tied low, so
   that TRIM stays on TRIMREF, showed the cause. Without mismatch each
   comparator output sits high 60.6 % of the cycle. The preamplifier's output
   offset, 38.7 mV rms over the samples (28.7 mV its own, the rest the ring's
   stage 4 offset amplified), moves OUTA by 0.135 % and OUTB by -0.094 % of
   duty a millivolt. Once a comparator sits high more than about 70 % of the
   cycle, node 1 of its chain is high for less than about 22 %, and the small
   taps that feed the hold and the gate flip-flop stop following it, while
   the chain's own stages still toggle. In samples 15 and 16 B3 makes no
   edge, filter B never counts, READY never rises and TRIM stays on TRIMREF.
   In samples 1 and 2 READY rises, but A2 and A3 stay static, so GATE never
   opens. The loop, released 15 ns after READY, then integrates a CLK held
   low, winds TRIM 0.5 V below TRIMREF and drives OUTA 84 % high, until STALL
   times out and the hold re-arms, about every 106 ns, with no CLK edge in
   400 ns (copies of the deck with the loop free and the clock buffer's nodes
   saved). Filter A set a further limit from below, since it averaged A2,
   which follows OUTA, against an NMOS threshold near 0.7 V.

   Filter A now charges from EN, which removes its limit: it crosses about
   13 ns after EN and never sets the release. The taps' limit stays. We
   tried to centre the comparators in the same copies, then in the rows and
   at the sf, -40 C, 1.71 V crossing, where they swing only 0.5 to 0.8 V at
   430 to 550 MHz and their duty moves several times as far for the same
   change:

   - MA and MB mirrors of 6.0 um instead of 4.11 put each comparator at
     53.7 %, and every tap followed its chain at ss_cold up to Vctrl = 1.2 V.
     READY then came 89 to 175 ns after EN in eight samples, because of
     filter A. With filter A on EN the trim ran out of range at 1.2 V (CLK at
     44.2 % in sample 16), and at sf_cold CLK failed at 490 MHz and stopped
     and restarted at 550 MHz.
   - NMOS mirror outputs 1.5 times their diodes, with filter A on EN, met the
     duty and wake-up rows over all 16 samples (49.40 to 52.52 % at ss_cold,
     wake-up within 69.4 ns) and cleared the stall step's runt, though four
     samples still counted 1 to 13 runts after the wake-up. At sf_cold,
     however, the comparators then sat high only 34 to 37 % of the cycle, and
     once the loop trimmed CLK towards half it drove chain B out of range, so
     CLK failed at 490 MHz and stopped and restarted at 550 MHz. With the
     loop held, CLK ran.
   - A ratio of 1.26 with the integrator capacitor doubled, and MA and MB
     mirrors of 4.8 um, each kept 550 MHz at sf_cold and every sample at
     Vctrl = 1.0 V, but lost CLK at 490 MHz at sf_cold, and CLK still failed
     to start at Vctrl = 1.2 V at ss_cold in two of the five and three of the
     four worst samples.
   - First-inverter PMOS of 3 and 4 um raised node 1's duty by 3 and 4.7 % at
     ss_cold, but the four worst samples still gave no CLK at Vctrl = 1.2 V.

   The comparators would need their untrimmed duty lower at ss_cold and higher
   at sf_cold than any one ratio gives, so they must first switch fully at the
   bottom of the band at sf_cold. The attempts changed neither the taps nor
   the loop's release, which could follow GATE rather than READY so that it
   never trims a gated CLK. Only the change of filter A is kept. With it
   clk700 reads as before at ss_cold and ff_hot, and the wake-up at ss_cold
   settles within 72.2 ns over the 16 samples instead of 130.1 ns, but
   samples 2, 15 and 16 still count 8, 14 and 14 runts. CLK starts there with
   the untrimmed duty (60, 38 and 36 %), and the loop, which starts with the
   release, pulls it within 40 to 60 % in the first 16 cycles (sign-off run
   on commit 385f4e6). A hold that released the loop on A2 first and opened
   CLK about 25 ns later counted no runt in six such samples with the 1.5:1
   mirror, but the loop then held A2 rather than CLK at half, and CLK's mean
   duty came to 41.1 to 49.3 %.

   A draw with every finger drawn apart (the unmerged extraction of 385f4e6,
   16 samples) lost CLK inside the band as well. In sample 7 at 565 MHz OUTB
   sat high 72 to 75 % of the cycle, B3 made no edge, and no CLK edge came in
   300 ns. Both rows stay listed in signoff/pending, and so does the sf_cold
   crossing below 490 MHz, where CLK already stopped and restarted at 430 MHz
   before these changes.

Slips caught by the checks
   - Two columns of one net 0.345 um apart shared one via by the rule of the
     core, but 0.29 um columns only touch when closer than 0.29 um, so one
     column was left open and too near the other (Magic met1.2 and LVS). The
     channel now joins such columns on the lane.
   - A riser placed midway between two lanes fell off the 5 nm grid and drew a
     via2 of 0.195 um (Magic via2.1a). Riser positions are rounded to 10 nm.
   - The tall diodes of the trim reference and the comparator row between two
     channels lay more than 15 um from a substrate tap (Magic LU.2). Taps now
     stand beside them.
   - Columns of the comparator rows ran into each other where a switch below
     and a mirror above used lanes in the opposite order; the layout script's
     own spacing check caught them before any DRC run.
   - The stall_margin bench read STALL, ACTIVEB and READY by their schematic
     names, which the flat extraction of the drawn clock buffer does not
     have, so ngspice found no such vectors. It now reads the extracted names.

Model
-----

``leewayring/model.py`` predicts f = I / (2 N k Vsw C) from a DC sweep of the
tuning, enable and core blocks (tail current and replica swing) and four core
block runs, placed by search at 400, 500, 600 and 700 MHz, with the clock
buffer's measured input load on every ring node. The load comes from a block
run of the clock buffer alone, driven at its eight inputs by sines of the
ring's common mode, node swing and frequency through 1 kohm, and enters the
core runs as a capacitor to VSS on each node and 2 / G across each stage. C
is the mean admittance of the eight ring nodes at 20 GHz with that load, and
k follows from the fit run's current, swing and frequency. k and C are
each interpolated in I between neighbouring runs. 550 MHz, where the model is
held against the whole VCO, is not a fit point. The datasheet gives the method
in full.

On the circuit of commit 62dc804 (model, extracted core and clock buffer),
from the 400 MHz fit run to the 700 MHz one:

=====================================  ===========  ===========  ===========
Figure                                 tt           ss_cold      ff_hot
=====================================  ===========  ===========  ===========
Clock buffer load a node (fF)          10.7 - 11.0  10.8 - 11.0  10.7 - 11.1
Clock buffer load, G a node (uS)       3.98 - 11.2  4.41 - 11.9  3.48 - 10.3
C, mean of eight nodes (fF)            91.2 - 94.1  92.7 - 95.1  90.0 - 93.4
C, p against n nodes (fF, 700 MHz)     94.0, 94.2   95.0, 95.2   93.3, 93.5
k                                      0.48 - 0.51  0.44 - 0.47  0.51 - 0.54
Node swing, peak to peak (mV)          183 - 187    165 - 171    186 - 189
err_pct                                0.048        0.051        0.141
=====================================  ===========  ===========  ===========

The load's conductance grows about as the square of the frequency, as the
Miller charge of a gate behind a resistor-loaded drain does. The drawn clock
buffer loads a node with 10.7 to 11.0 fF at tt, against 8.97 to 9.77 fF for
its schematic with estimated wire loads (model, commit 36fbd3e), and p and n
lie within 0.3 fF of each other.

Fit to the whole VCO (review W2)
   k came from whole-VCO runs at two control voltages, so a constant error in
   C, Vsw or N cancelled, and the clock buffer's load was counted in k. The
   fit runs also landed at 361 and 606 MHz at tt. The fit runs are now core
   block runs placed at 400 and 700 MHz within 0.5 %, with the clock buffer's
   load measured in its own block run, and the whole VCO serves only the
   comparison. err_pct moved from 1.03, 1.15 and 0.85 % to 1.05, 1.16 and
   1.00 % (model, tt, ss_cold and ff_hot). The load is measured again on the
   loaded run's waveform until its swing holds within 3 % and its common
   mode within 5 mV, which took one or two passes.

Model linearity against the tune bench
   With two fit runs at 400 and 700 MHz the model's linearity error read
   0.40, 0.59 and 0.26 %, against 1.86, 1.98 and 1.66 % from tune (model and
   tune, tt, ss_cold and ff_hot, commit 36fbd3e), while the gains agreed
   within 2 %. Two runs cannot see the bend of k C across the band. Core
   runs at 400, 475, 550, 625 and 700 MHz (a bench since retired) put k C
   1.0 to 1.7 % below the line through its end values in mid-band, and a
   model through all five points read 1.90, 1.96 and 1.68 %. The
   specification leaves full linearity to the model, so the model now fits
   four runs, at 400, 500, 600 and 700 MHz, and interpolates k and C in I
   between neighbouring runs. At tt k goes 0.484, 0.480, 0.493 and 0.513
   and C 91.2, 92.8, 93.9 and 94.1 fF, so k C lies 1.62 and 1.05 % below
   the line through its ends at 500 and 600 MHz (1.60 and 1.08 % at
   ss_cold, 1.64 and 1.04 % at ff_hot). The node swing follows the same
   bend (183, 174, 178 and 187 mV at tt).

   On the circuit of commit 62dc804 (model, tune):

   =========  ========  ===========  ==========  =========  ============
   Corner     Model     Model, ends  Tune (%)    Model      Tune
              (%)       alone (%)                (MHz/V)    (MHz/V)
   =========  ========  ===========  ==========  =========  ============
   tt         1.62      0.32         1.79        1958       1942
   ss_cold    1.83      0.51         1.95        1980       1969
   ff_hot     1.35      0.20         1.55        1992       1973
   =========  ========  ===========  ==========  =========  ============

   The four-point model reads 0.87 to 0.94 of tune's linearity error, where
   the model through the ends alone reads 0.13 to 0.26 of it, and the gains
   agree within 1 %. The rest, 0.12 to 0.20 points, is likely the bend
   left between neighbouring fit runs, which the interpolation draws
   straight, since the five-point model, with a run at 550 MHz, read within
   0.04 points of tune. A run at 550 MHz would leave the comparison with no
   figure of its own, so the model keeps four. err_pct reads 0.048, 0.051 and 0.141 % (model). The model
   through the end runs alone puts 550 MHz 3.6 mV higher in VCTRL at each
   corner, where the whole VCO would run 1.2, 1.3 and 1.1 % fast by the
   model's gain (model, the same runs). The transistors at 550 MHz sit on the
   bend that two runs drew straight, which was most of the 1.05, 1.16 and
   1.00 % that err_pct read with two runs (model, commit 36fbd3e).

Jitter from a full-swing transition (review W1)
   The estimate let every transition slew 0.8 V of differential output in
   one stage delay, and read 0.53, 0.48 and 0.56 ps. The core run at
   700 MHz swings 190 mV a node, with a differential crossing slope of
   0.85 V/ns (model, tt), 5.3 times below the 4.5 V/ns that 0.8 V in one
   stage delay gives at 700 MHz. The estimate now takes the impulse
   sensitivity of the ring's own waveform, with q_max = C A, and read 1.73,
   1.72 and 1.82 ps (model, tt, ss_cold and ff_hot, commit 36fbd3e). The
   transient check at tt (jitter, ``make jitter``) read 2.23 ps over 350
   periods of CLK and 2.20 ps for the noise alone, 1.27 times the estimate,
   with the clock buffer's schematic.

   On the circuit of commit 62dc804, with the drawn clock buffer in the
   long benches as in the sign-off, the estimate reads 1.74, 1.73 and
   1.84 ps (model, tt, ss_cold and ff_hot). The transient at tt (jitter)
   reads 2.41 ps at CLK over 350 periods, 2.23 ps at stage 4's differential
   and 2.39 ps for the noise alone, 1.39, 1.28 and 1.37 times the estimate,
   and 0.38 ps without noise. CLK now reads 8 % above stage 4, where the
   schematic clock buffer read 2 % above it. Both stay within the factor of
   1.5 of the design review.

Clock buffer's share of the jitter
   The jitter row and the transient check count the ring's cells alone, as
   the clock buffer's devices are silent in a transient. The clock_noise
   bench (``make clock_noise``) runs .noise on the drawn clock buffer at the
   trip point of OUTA, with EN high and the ring's inputs held at the
   common mode of the whole VCO at 700 MHz, and refers the output noise to
   the ring node by the gain at f0 and the ring's crossing slope. It reads
   0.94, 0.91 and 1.02 ps for the preamplifier alone and 1.49, 1.61 and
   1.47 ps at OUTA (clock_noise, tt, ss_cold and ff_hot, commit 62dc804),
   about as much as the ring's 1.74, 1.73 and 1.84 ps. In quadrature CLK
   would carry 2.29, 2.37 and 2.36 ps, within the stretch row's 3 ps. The
   input-referred density at f0 is 11.1 nV/rtHz for the preamplifier and
   13.1 nV/rtHz at OUTA (tt), yet the comparator adds more than the
   preamplifier. With the comparator mirrors at l = 0.5 and the trim tail
   at 3/8 (commit 1b9bdf7) it reads 0.94, 0.91 and 1.03 ps for the
   preamplifier and 1.35, 1.47 and 1.35 ps at OUTA, 2.20, 2.27 and 2.28 ps
   with the ring's cells (clock_noise at the three corners). At tt 94 % of OUTA's weighted noise lies below f0, where
   the gain from the ring node rises to 64 against 17 at f0, and the
   estimate refers it by the gain at f0, since that sets the slope of OUTA
   at the crossing. The ring takes the comparator through that high-gain
   region in a fraction of a period, shorter than its low-frequency gain
   takes to build up, so the figure at OUTA is likely high. It gives the
   size of the buffer's share and not a bound.

Noise sources as an inline PWL
   A PWL current source of 140,000 points (700 ns at 5 ps) took 2.5 min on a
   lone RC, and ten times fewer points took 1.8 s, because ngspice searches
   the list from its start at every time step. Four such sources would have
   cost about 10 min before the VCO itself. The jitter bench writes the same
   seeded samples to files and reads them through the filesource code model
   with linear interpolation, which adds no measurable time, and a resistor
   driven that way showed the expected density within the scatter of a
   700 ns record.

VREF sensitivity below the delay law (review W4)
   By the delay law f moves with VREF as f / Vsw, 1.5 GHz/V at 600 MHz. The
   vref bench (``benches/long.toml``) measured 329, 245 and 381 MHz/V (tt,
   ss_cold and ff_hot) and 315 MHz/V at 700 MHz at tt, with the drawn clock
   buffer (vref, commit 62dc804). At 600 MHz at tt, 20 mV more VREF moved
   VBP by only 2.9 mV and the drop of the ring's common mode below VDD from
   110.4 to 108.6 mV (1.6 %), against 5 % of Vsw (vref, tt). With the clock
   buffer's schematic (commit 36fbd3e) the same bench read 328, 244 and
   383 MHz/V. The replica runs the
   controlled PMOS at the whole tail current and a 0.4 V drop, where it is
   saturated and its current moves steeply with VBP, while the ring runs it
   near half that current and a 0.11 V drop, in triode. This is no fault,
   but the datasheet gives the measured figures and not the law's.

Fit runs too slow for CI
   The first cut ran each fit and the comparison at a 5 ps step for 200 ns,
   about 10 CPU-minutes a corner. At the benches' 20 ps step, read from
   125 to 150 ns, the bench took 1.3 to 1.7 CPU-minutes a corner. With the
   clock buffer's load runs and the searches on core runs (about 4 s each)
   it took 1.5 to 1.6 CPU-minutes a corner. The two inner fit runs start
   from the model through the end runs and from the clock buffer's load
   interpolated between theirs, so each needs three core runs and one
   load run. With four fit runs the bench takes 2.3, 2.4 and 2.6 CPU-minutes
   at tt, ss_cold and ff_hot (model, commit 62dc804).
