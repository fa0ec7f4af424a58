Design review
=============

The plan was reviewed before any design work by readers who had only the
requirements and the plan, and who worked concrete cases through it by hand.
A second reading of the plan added S1 to S3, D1 records a later change to
the clock buffer, and V1 to V9 come from a review of the first whole
circuit, which also covered D1. W1 to W5 come from a review of the
drawn core, the model and the datasheet, and M1 from the mismatch rows at
ss_cold and ff_hot. Each finding below has its
failing case, its severity, the fix taken, and the test or run that covers
it, with its result so far. Results name the bench and corner
(``signoff sim signoff/vco.toml BENCH --corner CORNER``). Every whole-VCO
bench now runs on the extracted core and the extracted clock buffer, with
tuning and enable as their schematics. Row figures are those of the
README's results table.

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
     - loop prints pm_deg and the margin at every 0.1 V step (README).
       Steps of 20 mV from 0.58 to 0.88 V ran at ss_cold, at sf, -40 C,
       1.71 V and at ss with low resistors: least 74.9, 67.4 and 68.3 degrees
       (design notes)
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
     - f = I / (2 N k Vsw C), with k and C from whole-VCO runs near the 400
       and 700 MHz currents of each corner, interpolated in I
     - model at three corners: model_agree met (README).
       tests/test_model.py holds a known k and fails on k off by a factor of
       2: pass
   * - R6
     - VBP parked at VDD cannot fall and settle within 150 ns
     - serious
     - VBP parked at VSS, OTA bias from VBN, start pulse on one ring node.
       A linear OTA still slewed VBP at only 5 mV/ns, so a slew-boost pair
       was added (see the design notes)
     - wakeup prints settle_ns, vbp_settle_ns and vctrl_step_mv: met at three
       corners (README) and at the crossings
   * - R7
     - Supply pushing above 3 % with short-channel mirrors
     - serious
     - Tails, VBN diode and PMOS mirror at L = 1.5 um
     - supply at three corners (README). sf and fs not run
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
     - The clean-clone .ci/run of commit f8b1777 on eight cores took 20 min
       26 s of wall time. Its simulation run folders add up to 138 minutes
       of single-thread run time, read from their file times (clk700 68,
       tune 31, wakeup 10.5, supply 7.3, model 5.9, the rest under 4 each).
       CPU time itself was not recorded. Magic's extraction as drawn ran 2.2
       times slower than with its fingers merged, and a 5 ps step 2.5 times
       slower than 20 ps for the same frequency within 0.04 %, so the benches
       use the merged netlist and a 20 ps step
   * - R12
     - The OTA input pair has no saturation margin at sf, -40 C, 1.71 V
     - minor
     - PMOS diodes near weak inversion, a long narrow pair with a large Vgs
     - The replica design bench prints the least saturation margin of the
       OTA pair and boost pairs: 0.72 V at tt and 0.57 V at sf cold on the
       schematic, after the level-shifted loads of V1
   * - R13
     - An NFET capacitor on VBP is depleted at 0.4 to 0.7 V
     - minor
     - PFET capacitor from VBP to VDD
     - loop at three corners (README) and at the crossings
   * - R14
     - Minimum-length devices give about 20 fF a node, not 50 to 70 fF
     - minor
     - An inverted NMOS capacitor on every ring node, so most of C is in
       devices
     - model at three corners on the schematic and the extracted core
       (commit 34ddc7c): C of 61 to 68 fF and 75 to 81 fF, so the wiring adds
       12 to 14 fF and about 80 % of C is in devices (design notes)
   * - R15
     - The drawn core's configuration needs locked limits of its own
     - minor
     - Lock core.limits.toml when the core is drawn
     - signoff/core.toml includes the locked file, and its lock check and
       core_band_top pass (README)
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
       duty-cycle loop that integrates the CLK average against a fraction of
       VDD and trims the comparator mirrors, held until the ring runs
     - Reviewed with the whole circuit (V3, V4, V6). duty and duty_mismatch
       at three corners and 20 samples, judged per cycle (README)
   * - V1
     - The replica OTA's PMOS diode loads leave its pair no drain voltage at
       sf, -40 C, 1.71 V: VBP slewed at 1.2 mV/ns and wakeup read 356 ns
     - serious
     - PMOS load gates driven by NMOS source followers, a faster boost
       reference and a 40:1 boost pair (design notes)
     - wakeup prints vbp_slew_mv_per_ns and ring_start_ns at three corners
       (README) and at the crossings (crossings table below)
   * - V2
     - The start pulse fired while the tails were off, so the ring started
       from the simulator's rounding
     - serious
     - A comparator on the replica node cuts 10 uA from s1n in one step of
       about 0.1 ns once the replica node comes within about 0.2 V of VREF,
       as the ring gains (design notes)
     - start_kick holds 1 uA on either side of stage 1 from EN: the two runs
       are 1.3, 1.6 and 1.0 degrees apart at tt, ss_cold and ff_hot once both
       run at full swing, and start within 0.02 ns. A copy without the kick
       switch is 149 degrees apart at tt, so the test separates the design
       (extracted core)
   * - V3
     - Duty judged as a 50 ns mean right after the duty loop's release, so a
       ringing loop passes
     - serious
     - clk700 and clock print the cycle farthest from 50 % over the last
       100 ns of a 400 ns record. duty_loop opens the loop and prints its
       phase margin
     - duty and duty_mismatch per cycle (README). duty_loop with both blocks
       drawn, tones of 2.5 to 25 MHz: 80.5 degrees at 4.4 MHz (tt), 74.8 at
       5.9 MHz (ss_cold), 92.7 at 3.3 MHz (ff_hot) (duty_loop, commit
       385f4e6)
   * - V4
     - The hold did not park the duty loop at balance, and the trim had no
       clamp
     - moderate
     - TRIMREF on 25 uA, a latched release that follows the ring's start,
       and the sense node parked on the reference until then. No clamp after
       three recorded attempts (design notes)
     - TRIMREF moves 1.4 mV at release (clock_buffer, tt). The trim clamp
       stays listed in signoff/pending
   * - V5
     - The replica loop did not regulate below Vctrl = 0.6 V, and loop
       skipped steps with no 0 dB crossing
     - moderate
     - A downward boost pair with its gate on the replica node. loop fails on
       any step above the first regulating one that has no 0 dB crossing. A
       floor that regulated from 0.3 V pushed the frequency by 11 % over the
       supply and was taken out (design notes)
     - loop prints regulates_from_v at three corners (README). lockin,
       Vctrl stepped from 0.3 to 0.75 V while running, settles in 28 to 30 ns
       (schematic, with the large floor)
   * - V6
     - CLK emitted a 2 ns runt pulse 8 to 10 ns after EN
     - minor
     - CLK gated by a flip-flop until the ring runs, released once a
       switched-capacitor pump has counted about ten ring cycles, so the
       first fast cycles never reach CLK
     - clock and wakeup print runt_count: 0 at three corners (README) and at
       the crossings
   * - V7
     - The clock_buffer design bench was driven by behavioural sources
     - minor
     - Driven by the ring's own stage 3 and 4 delay cells
     - clock_buffer at tt (schematic): 50.08 % duty, CLK from -0.025 to
       1.867 V
   * - V8
     - The README's results line was a placeholder, and its set-up listed a
       package install
     - minor
     - The results name their run, and the set-up gives make sim and make
       test, each installing what it imports
     - README
   * - V9
     - Four decks repeated the same search block
     - minor
     - One control fragment, benches/search.ngs, sourced through $ROOT
     - clk700, wakeup and supply source it under signoff sim and signoff run
       (README). tune keeps its own sweep
   * - W1
     - The jitter estimate let every transition slew 0.8 V of differential
       output in one stage delay, while the ring's nodes swing about 0.18 V,
       so it read 0.53 ps at tt against 2.1 ps in a transient with noise
     - serious
     - The estimate takes the impulse sensitivity of the 700 MHz core run's
       own waveform (crossing slope and amplitude, q_max = C A) and prints
       every input. The README and the datasheet give the real swing
     - model prints jitter_ps with its inputs: 1.74, 1.73 and 1.84 ps at
       tt, ss_cold and ff_hot. make jitter, a whole-VCO transient at tt with
       seeded noise currents, reads 2.41 ps at CLK over 350 periods, 1.39
       times the estimate (datasheet, Jitter)
   * - W2
     - k came from two whole-VCO runs, so a constant error cancelled, and
       the model's linearity error read 0.1 to 0.5 % against tune's 1.7 to
       2.0 %
     - serious
     - Core block runs placed by search at 400, 500, 600 and 700 MHz with
       the clock buffer's input load, measured in its own block run, on
       every ring node. The whole VCO serves only the comparison, at
       550 MHz, outside the fit
     - model at three corners (README). The datasheet puts the model's gain
       and linearity beside tune's, and beside the model through the 400 and
       700 MHz runs alone, which misses the bend of k C (design notes)
   * - W3
     - After the ring stalled with EN high, the clock buffer's hold stayed
       latched released, so CLK stalled and then carried short and off-duty
       cycles: five runts and a shortest period of 0.76 of the final one
       after a control dip at tt
     - serious
     - An edge timeout on chain B (STALL), with hysteresis, empties the
       cycle count, sets IDLE over the release latch and gates CLK low at
       once, and the release comes through the gate flip-flop as at
       wake-up. The release latch is held by EN. Node-1 keepers of the
       chains shortened and widened for hysteresis, so that a dying ring
       cannot cut a short last pulse (design notes)
     - stall at tt, ss_cold and ff_hot, project rows stall_dip_runts,
       stall_step_runts, stall_restart_period, stall_short_runts and
       stall_short_period (README), with three short dips of 14, 18 and
       24 ns; make dips sweeps 10 to 40 ns outside CI. stall_margin
       at 400 MHz: STALL peaks at 0.16 V at ss_cold against a 0.59 V
       threshold, and at 0.16 to 0.23 V at the eight crossings (schematic
       clock buffer)
   * - W4
     - The frequency moves with VREF, and the datasheet gave no requirement
       for it
     - moderate
     - The vref bench measures df/dVREF at 600 and 700 MHz. The datasheet
       gives the tracking that the supply row needs and the noise density
       that the jitter estimate allows
     - make vref at three corners: 245 to 381 MHz/V at 600 MHz, VDD - VREF
       within 12.6 mV over the supply range, at most 41 nV/rtHz (datasheet,
       Reference input)
   * - W5
     - Every n node of the drawn ring carried more wiring and junction than
       its p node (12.8 against 15.3 fF of wiring on stage 1, and both end
       drains of each pair and load)
     - moderate
     - Pair and controlled load with the tail or VDD at both ends and each
       output on two inner strips, equal lane spans and gate-pad columns for
       both outputs, and a lane order chosen by extraction
     - make build prints each ring node's extracted wiring, drain area and
       perimeter, and fails above 5 %: p and n within 1.7 % of wiring and
       equal in junction at every stage

   * - M1
     - Under mismatch at ss_cold 4 of 16 samples gave no CLK: an untrimmed
       comparator beyond its chain taps' range
     - serious
     - None: centring the comparators lost CLK at sf_cold, and the taps
       are unchanged (design notes)
     - duty_mismatch_corners and wakeup_runts_mismatch_corners open
       (signoff/pending)

.. include:: crossings.rst
