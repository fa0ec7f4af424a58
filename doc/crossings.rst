Crossings
---------

Each block's shortest bench and wakeup ran once outside CI at the corners of
``benches/crossings.toml`` (``make crossings``), on the circuit of commit 2a8f8eb
with the converter at w = 40 um over 5 kohm. That circuit still emptied both
activity filters of the clock buffer at power-down, which changes only the
power-down current. The replica bench ran on the schematic, since it reads
inner devices, and loop and wakeup on the extracted core. The clock_buffer
bench (the ring's own stages at Vctrl = 0.85 V driving the buffer) and wakeup
at ff with high resistors ran on the present circuit.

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
     - 58.7 (0.6 V)
     - 63.3, 21.7, 0
     - 699, 52.66 %
     - loop_pm missed, listed in signoff/pending
   * - ss, 85 C, 1.71 V
     - 0.6 V, 406 to 418 mV, 0.31 V
     - 75.0 (0.6 V)
     - 101.5, 14.7, 0
     - 610, 50.21 %
     - met
   * - ff, -40 C, 1.89 V
     - 0.7 V, 403 to 414 mV, 0.25 V
     - 84.7 (0.7 V)
     - 76.9, 25.1, 0
     - 679, 49.97 %
     - met
   * - ff, 85 C, 1.71 V
     - 0.5 V, 363 to 419 mV, 0.34 V
     - 78.7 (0.6 V)
     - 105.0, 14.9, 0
     - 699, 49.95 %
     - met
   * - sf, 27 C, 1.8 V
     - 0.6 V, 398 to 413 mV, 0.22 V
     - 75.7 (0.6 V)
     - 85.3, 18.3, 0
     - 717, 50.43 %
     - met
   * - fs, 27 C, 1.8 V
     - 0.7 V, 408 to 419 mV, 0.36 V
     - 82.5 (0.7 V)
     - 92.8, 19.7, 0
     - 588, 49.82 %
     - met
   * - ss, low resistors
     - 0.7 V, 407 to 420 mV, 0.20 V
     - 60.4 (0.7 V)
     - 68.7, 25.0, 0
     - 622, 50.99 %
     - met, 0.4 degrees of margin
   * - ff, high resistors
     - 0.6 V, 404 to 414 mV, 0.37 V
     - 86.6 (0.6 V)
     - not finished
     - 663, 49.32 %
     - wakeup not run, listed

Replica swing under mismatch
----------------------------

The replica design bench ran with 20 fixed-seed mismatch samples at tt on the
schematic (``signoff sim signoff/vco.toml replica --corner tt --samples 20
--schematic``). The model takes its swing from this spread.

.. list-table::
   :header-rows: 1

   * - Vctrl
     - Mean (mV)
     - Sigma (mV)
     - Range (mV)
   * - 0.7 V
     - 402.5
     - 9.2
     - 382.0 to 419.8
   * - 0.8 V
     - 403.9
     - 10.6
     - 379.6 to 422.5
   * - 0.9 V
     - 406.0
     - 11.8
     - 378.7 to 427.6
   * - 1.2 V
     - 413.0
     - 13.6
     - 381.2 to 438.5
