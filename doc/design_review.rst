Design review
=============

The plan was reviewed before any design work by readers who had only the
requirements and the plan, and who worked concrete cases through it by hand.
A second reading of the plan added S1 to S3, and D1 records a later change
that has not had its own review yet. Each finding below has its
failing case, its severity, the fix taken, and the test or run that covers
it, with its result so far. Results name the bench and corner
(``signoff sim signoff/vco.toml BENCH --corner CORNER``), all on the
schematic, since the core is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R1
     - Replica loop margin of 2 to 37 degrees at low tail current, with a
       fixed OTA bias
     - serious
     - Split loads (fixed triode PMOS on ENB beside the VBP-controlled one),
       OTA tail copied from VBN, floor current from the enable block, PFET
       compensation sized at the worst point
     - loop prints pm_deg and the margin at every 0.1 V step: see the results
       table of the README (least margin 63 degrees, at ss_cold). The 20 mV
       steps across each corner's converter knee are not run yet.
   * - R2
     - A single triode load cannot span the current range at ss_cold
     - serious
     - Controlled PMOS free to leave triode, w = 12 um, L = 0.5 um, so that it
       carries the Vctrl = 1.2 V current at ss_cold with VBP above 0.15 V
     - replica bench from 0.7 to 1.2 V (the regulating range): swing 399 to
       419 mV and VBP 0.68 to 0.33 V at tt, 401 to 423 mV and 0.59 to 0.25 V at
       ss_cold, 406 to 435 mV and 0.44 to 0.21 V at sf cold (crossings
       configuration). startup and loop at ss_cold: see the README.
   * - R3
     - A mirror-loaded NMOS pair cannot pull CLK through an inverter's trip
       point
     - serious
     - Two current-mirror comparators with swapped inputs, two inverter
       chains tied by weak cross-coupled inverters, dummy inputs on stages
       1 to 3
     - clock_buffer bench (signoff sim, 0.17 V ring-like input): duty 50.3 %
       at tt, 51.1 % at ss_cold, 49.7 % at ff_hot. clk700 and duty under 20
       mismatch samples: see the README. A resistor-loaded preamplifier and a
       duty-cycle loop were added after the comparator pair was found in
       triode at ss_cold (entry D1)
   * - R4
     - The tuning rules put the typical band above 0.75 V
     - serious
     - Typical sets the sizes (550 MHz at 0.75 V), the slow and fast corners
       are checks, no gm R rule
     - clock at tt: osc_typ met (README)
   * - R5
     - The delay law lacks a waveform coefficient, so the model cannot agree
       within 3 %
     - serious
     - f = I / (2 N k Vsw C), with k and C from core runs at the 400 and
       700 MHz currents of each corner
     - Belongs to the model, which is not built yet (pending)
   * - R6
     - VBP parked at VDD cannot fall and settle within 150 ns
     - serious
     - VBP parked at VSS, OTA bias from VBN, start pulse on one ring node.
       A linear OTA still slewed VBP at only 5 mV/ns, so a slew-boost pair
       was added (see the design notes)
     - wakeup prints settle_ns, vbp_settle_ns and vctrl_step_mv: met at three
       corners, 130 ns at worst (README)
   * - R7
     - Supply pushing above 3 % with short-channel mirrors
     - serious
     - Tails, VBN diode and PMOS mirror at L = 1.5 um
     - supply at three corners: largest shift 2.75 % at ss_cold (README). sf and
       fs not run yet
   * - R8
     - The EN switch in the converter drain kicks VCTRL by 4 to 13 mV
     - minor
     - Switch between the degeneration resistor and VSS
     - wakeup prints vctrl_step_mv: about 1 mV
   * - R9
     - Benches mishandle a stalled ring and the band ends
     - minor
     - Searches bracket between oscillating points and list their trial
       measures in may_fail, tune fails on a stall from its 400 MHz crossing
       to 1.2 V, the fit uses a second sweep from crossing to crossing
     - tests/test_measure.py and tests/test_post.py (a worst deviation at a
       band edge, a stall above the crossing): pass
   * - R10
     - settle_ns had no reference time
     - minor
     - Counted from EN crossing VDD/2 at the pin
     - tests/test_post.py with EN rising at 2 ns and again at 202 ns: pass
   * - R11
     - The CPU table was not totalled
     - minor
     - Totals in the plan, tune points from their own operating point,
       faults only on short benches
     - One whole sign-off run on eight cores: 15 min of wall time and 91
       CPU-minutes. Per run of each bench, in CPU-minutes: tune 12, wakeup
       3.6, supply 2.6, clk700 2.4 (23 runs with the mismatch samples),
       powerdown 0.8, clock 0.7, startup 0.5, loop 0.1
   * - R12
     - The OTA input pair has no saturation margin at sf, -40 C, 1.71 V
     - minor
     - PMOS diodes near weak inversion, a long narrow pair with a large Vgs
     - loop prints the pair's margin above Vdsat: 79 to 200 mV at tt. At sf
       cold (crossings configuration) the pair is 19 to 57 mV into triode where
       the loop regulates. Open (design notes)
   * - R13
     - An NFET capacitor on VBP is depleted at 0.4 to 0.7 V
     - minor
     - PFET capacitor from VBP to VDD
     - loop at three corners: margin of 63 degrees or more
   * - R14
     - Minimum-length devices give about 20 fF a node, not 50 to 70 fF
     - minor
     - An inverted NMOS capacitor on every ring node, so most of C is in
       devices
     - Core against its extraction: the core is not drawn yet (pending)
   * - R15
     - The drawn core's configuration needs locked limits of its own
     - minor
     - Lock core.limits.toml when the core is drawn
     - Not built yet (pending)
   * - R16
     - The power sum did not add up and left out the dummy comparators
     - minor
     - Recomputed in the plan
     - clk700 at tt: see the README (under 2.6 mW)
   * - S1
     - The supply budget covers half the range, and a bench printing the
       larger deviation from 600 MHz passes a 3.6 % shift
     - serious
     - shift_pct is the highest less the lowest frequency over 1.71, 1.8 and
       1.89 V, over the frequency at 1.8 V
     - supply at three corners (README), and tests/test_post.py with the
       extreme at either end and at 1.8 V: pass
   * - S2
     - Phase margin judged on the schematic, and the drawn core has no place
       to break the loop
     - serious
     - The OTA output (VOTA) and the load gates (VBP) are separate pins of
       core, joined in vco.spice. loop breaks them apart with two copies of
       the circuit (Middlebrook's voltage and current injection)
     - loop. The extracted core goes into the same bench once it is drawn
   * - S3
     - Power-down leaves the comparator outputs floating, and the bench never
       enters it from running
     - serious
     - The comparator outputs are clamped to opposite rails with EN low, CLK
       is held low, and powerdown drops EN with the VCO running at 1.2 V
     - powerdown at three corners, with EN falling while the VCO runs at
       1.2 V (README), CLK held low
   * - D1
     - Later change: the clock buffer's comparators had no headroom at ss_cold
       (CLK stuck low there) and the duty cycle spread by 5 % rms under
       mismatch
     - serious
     - A resistor-loaded preamplifier ahead of the comparators and a
       duty-cycle loop that integrates the CLK average against 0.744 VDD and
       trims the comparator mirrors, held until CLK toggles
     - The whole sign-off run: every built row met at three corners, duty
       47.7 to 51.4 % over 20 samples. Not yet reviewed independently, and
       the loop's stability is shown by transient settling only (pending)
