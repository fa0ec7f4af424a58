Crossings
---------

Each block's shortest bench, wakeup and stall_margin ran once outside CI at
the corners of ``benches/crossings.toml`` (``make crossings``). Replica and
loop ran on the circuit of commit 1b9bdf7, whose tuning, core and enable
are those of the present circuit, and clock_buffer, wakeup and stall_margin
on commit 385f4e6. The replica bench ran on the
schematic, since it reads inner devices. Loop, clock_buffer, wakeup and
stall_margin ran with the core and the clock buffer drawn and extracted.
The clock_buffer bench drives the buffer from the ring's own stage 3 and 4
at Vctrl = 0.85 V, and stall_margin reads the peak of STALL at 400 MHz
against the inverter's threshold of about 0.6 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - replica: regulates from, swing, least OTA margin
     - loop: pm_deg (regulates from)
     - wakeup: settle_ns, vbp_slew_mv_per_ns, runt_count
     - clock_buffer: MHz, worst duty
     - stall_margin: STALL peak (V)
     - Verdict
   * - sf, -40 C, 1.71 V
     - 0.6 V, 398 to 413 mV, 0.14 V
     - 68.2 (0.6 V)
     - 70.1, 18.1, 0
     - 706, 52.30 %
     - no 400 MHz point
     - met at 550 MHz, CLK stops near 430 MHz
   * - ss, 85 C, 1.71 V
     - 0.6 V, 406 to 418 mV, 0.31 V
     - 80.9 (0.6 V)
     - 72.6, 11.9, 0
     - 615, 50.48 %
     - 0.17
     - met
   * - ff, -40 C, 1.89 V
     - 0.7 V, 403 to 414 mV, 0.25 V
     - 89.3 (0.7 V)
     - 61.8, 20.5, 0
     - 686, 50.27 %
     - 0.18
     - met
   * - ff, 85 C, 1.71 V
     - 0.5 V, 363 to 419 mV, 0.34 V
     - 84.3 (0.6 V)
     - 75.9, 12.1, 0
     - 706, 50.22 %
     - 0.16
     - met
   * - sf, 27 C, 1.8 V
     - 0.6 V, 398 to 413 mV, 0.22 V
     - 82.2 (0.6 V)
     - 64.2, 15.1, 0
     - 725, 50.71 %
     - 0.17
     - met
   * - fs, 27 C, 1.8 V
     - 0.7 V, 408 to 419 mV, 0.36 V
     - 87.0 (0.7 V)
     - 71.6, 15.9, 0
     - 593, 50.12 %
     - 0.17
     - met
   * - ss, low resistors
     - 0.7 V, 407 to 420 mV, 0.20 V
     - 69.1 (0.7 V)
     - 56.8, 20.2, 0
     - 627, 51.31 %
     - 0.21
     - met
   * - ff, high resistors
     - 0.6 V, 404 to 414 mV, 0.37 V
     - 89.6 (0.6 V)
     - 98.7, 13.3, 0
     - 670, 49.57 %
     - 0.15
     - met

The replica swing regulates from the first control voltage in 0.1 V steps
where it reaches 360 mV. Loop margins are the least over the 0.1 V steps from
the first regulating one. At sf, -40 C, 1.71 V the stall_margin bench's search
found no 400 MHz point (search_done = 0), so that crossing has no STALL figure.

The wakeup bench reads the crossings at 550 MHz only. At sf, -40 C, 1.71 V,
copies of its deck held at Vctrl = 0.725 V (about 430 MHz), inside the band,
lose CLK for 8 to 96 ns at a time, as STALL times out and the hold re-arms.
There the comparators swing only about 0.5 to 1.4 V, node 1 of chain A is
high about 18 to 21 % of the cycle, and the duty loop's trim drives the chain
out of range. With the loop held, CLK runs. The circuit of 2038e0a, whose
clock buffer is that of 1b9bdf7, does the same. signoff/pending lists it.

Replica swing under mismatch
----------------------------

The replica bench ran with 20 fixed-seed mismatch samples at tt on the
schematic of commit 971b8de (``signoff sim signoff/vco.toml replica
--corner tt --samples 20 --schematic``). The model takes the swing of the
nominal circuit. A swing 10 mV high lowers the frequency by about 2.5 %,
which the PLL takes up in VCTRL.

.. list-table::
   :header-rows: 1

   * - Vctrl
     - Mean (mV)
     - Sample sigma (mV)
     - Range (mV)
   * - 0.7 V
     - 404.8
     - 8.4
     - 385.2 to 418.2
   * - 0.8 V
     - 406.5
     - 9.2
     - 384.8 to 420.7
   * - 0.9 V
     - 409.1
     - 10.1
     - 385.5 to 424.0
   * - 1.2 V
     - 416.8
     - 11.3
     - 390.9 to 433.2

The duty cycle under mismatch (20 samples at tt, whole VCO) is the
duty_mismatch row of the results.
