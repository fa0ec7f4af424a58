Crossings
---------

Each block's shortest bench and wakeup ran once outside CI at the corners of
``benches/crossings.toml`` (``make crossings``). The replica bench ran on the
schematic, since it reads inner devices, on the circuit of commit 971b8de,
whose tuning, enable and core are those of the present circuit. Loop,
clock_buffer and wakeup ran on the extracted core with the present circuit
(commit 73fd4cc with the start_kick measurement changed). The clock_buffer
bench drives the buffer from the ring's own stage 3 and 4 at
Vctrl = 0.85 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - replica: regulates from, swing, least OTA margin
     - loop: pm_deg (regulates from)
     - wakeup: settle_ns, vbp_slew_mv_per_ns, runt_count
     - clock_buffer: MHz, worst duty
     - Verdict
   * - sf, -40 C, 1.71 V
     - 0.6 V, 398 to 413 mV, 0.14 V
     - 67.6 (0.6 V)
     - 57.3, 17.7, 0
     - 699, 52.65 %
     - met
   * - ss, 85 C, 1.71 V
     - 0.6 V, 406 to 418 mV, 0.31 V
     - 80.4 (0.6 V)
     - 74.0, 11.6, 0
     - 609, 50.21 %
     - met
   * - ff, -40 C, 1.89 V
     - 0.7 V, 403 to 414 mV, 0.25 V
     - 89.0 (0.7 V)
     - 61.6, 20.3, 0
     - 679, 49.98 %
     - met
   * - ff, 85 C, 1.71 V
     - 0.5 V, 363 to 419 mV, 0.34 V
     - 83.9 (0.6 V)
     - 77.5, 11.9, 0
     - 699, 49.95 %
     - met
   * - sf, 27 C, 1.8 V
     - 0.6 V, 398 to 413 mV, 0.22 V
     - 81.7 (0.6 V)
     - 62.3, 14.8, 0
     - 717, 50.42 %
     - met
   * - fs, 27 C, 1.8 V
     - 0.7 V, 408 to 419 mV, 0.36 V
     - 86.7 (0.7 V)
     - 71.2, 15.8, 0
     - 588, 49.82 %
     - met
   * - ss, low resistors
     - 0.7 V, 407 to 420 mV, 0.20 V
     - 68.4 (0.7 V)
     - 56.4, 20.1, 0
     - 622, 50.99 %
     - met
   * - ff, high resistors
     - 0.6 V, 404 to 414 mV, 0.37 V
     - 89.4 (0.6 V)
     - 96.7, 13.3, 0
     - 663, 49.33 %
     - met

The replica swing regulates from the first control voltage in 0.1 V steps
where it reaches 360 mV. Loop margins are the least over the 0.1 V steps from
the first regulating one. Steps of 20 mV from 0.58 to 0.88 V gave a least
margin of 67.4 degrees at sf, -40 C, 1.71 V and 68.3 with low resistors
(design notes).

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
