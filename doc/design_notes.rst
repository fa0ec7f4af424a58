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
   100 uA whatever the control voltage), and the narrow boost device was
   widened to w = 2 um, since at w = 0.5 um it could carry only about 12 uA
   with 0.35 V of error. The wakeup bench at ff_hot went from 150.5 ns (a
   miss) to 107.5 ns.

VBN slow to start
   Power-down leaves the tuning mirror's gate at VDD, and the converter
   current then needs about 20 ns to discharge its 1 pF before VBN rises. A
   stack in the enable block pulls that gate down during the start window,
   and the mirror now has a gain of 3 into a full-size diode.

Phase margin at ss_cold
   With the boost in place the crossover at ss_cold rose to 41 MHz and the
   margin fell to 45 degrees (loop, ss_cold), because the OTA's gm and the
   replica gain are both highest there. About 600 ohm of high-poly resistor
   in series with the 5 pF compensation capacitor places a zero near 55 MHz.
   The least margin is then 65.6 degrees at ss_cold, 75.8 at tt and 79.7 at
   ff_hot (loop).

OTA pair in triode at sf, -40 C, 1.71 V
   The pair's drain-to-source voltage is 0.4 V + Vtn - abs(Vtp) plus the
   overdrive difference, whatever its sizes, since the inputs sit 0.4 V below
   VDD and the loads are PMOS diodes. At sf cold the PMOS threshold is about
   0.5 V above the NMOS one, and the pair runs 20 to 60 mV into triode
   (loop on the crossings configuration). The loop still regulates, with a
   68 degree margin. A level shift ahead of the pair would mend it, and the
   case stays listed until then.
