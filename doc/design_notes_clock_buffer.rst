Clock buffer
============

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
------

- The input pair sits at VDD - 0.2 V below PMOS diodes, so headroom sets most
  sizes. The diodes use l=0.15 for the lowest Vsg, and the mirror outputs use
  the same length.
- PMOS at l=0.15 leaks about 50 nA/um at ff_hot. The mirror outputs therefore
  hang from a rail gated by ENB (w=24, about 20 mV of drop), and every PMOS in
  the chains uses l=0.18.
- The NMOS mirror uses l=1 for matching. At l=0.15 its mismatch alone moved
  the duty cycle by 5 % rms.

Power-down
----------

With EN low the clamps pull the A output to VSS and the B output to VDD, which
holds CLK low. Small switches pull the PMOS diodes to VDD and the NMOS mirror
gates to VSS, and the gated rail opens, so no mirror conducts while VBN is at
VSS.

Results
-------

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
--------

Mismatch is the weak point. Twelve seeds at tt give a duty cycle of 50.9 % mean
and 2.4 % rms (45.3 % to 53.5 %). A sensitivity run puts most of it in the
comparator PMOS diodes and mirrors, then in the input pair. The headroom below
the diodes keeps those PMOS near weak inversion, and wider devices made it
worse in our runs because the comparator slows down. Raising the tail
current by half lowered the figure by only about 15 %. A larger ring swing or a
duty-cycle loop would be needed to bring the whole VCO within 50 +/- 5 %
under mismatch.
