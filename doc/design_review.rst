Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a second review of the plan added two cases. Each finding below is a failing case that was worked out on paper, with the fix that the plan or the circuit now carries and the run that covers it. Severity is serious where a binding row of the specification would be missed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Calibration decides on strobes that end the searched OTA's reset period, so its trim runs to a rail and the fs/2 tone reaches about -11 dBc.
     - serious
     - cal_sar reads PP and decides only on the strobe that ends the searched OTA's amplify period, COMP is registered on the falling edge, SEL drives the comparator mux.
     - wake and spur release EN in opposite PP phases; the logic bench (tb/cal_sar_tb.sv, row logic_bench) checks the PP parity of every decision for both EN phases.
   * - 2
     - The spur budget counted one LSB where a whole final step plus decision noise applies, -36.7 dBc at ff_hot.
     - serious
     - Trim span set at 1.08 V, DNL at most 0.2 LSB over codes 24 to 40, comparator noise at most 0.15 mV rms, majority of three strobes for the last two decisions.
     - spur prints each OTA's final code; the step and the model's yield over 10,000 calibrations are listed in signoff/pending.
   * - 3
     - Impulse pairs an odd number of periods apart are read by different OTAs, and half the offset difference stays in the weight.
     - serious
     - Both halves of a pair are 10 periods apart, so they use the same slot and the same OTA.
     - tests/test_weights.py (unequal OTA offsets and code-dependent baselines cancel), taps_full and taps.
   * - 4
     - A fixed 80-cycle wait leaves no window for the offset before calibration, and input data or stale samples reach the comparator and the output.
     - serious
     - The logic leaves reset on BIASOK, raises CAL at once (followers on VICM), waits 40 cycles and raises DONE 6 cycles after CAL falls.
     - wake with a full-scale input toggling at fs/2 during calibration; spur takes the tone before calibration from the end of the wait.
   * - 5
     - A free-running logic clock in power-down costs about 145 uA in silicon while the co-simulated logic draws nothing.
     - serious
     - CLK is gated with EN in a static gate at the pin, and the gated clock feeds the logic.
     - idle, with CLK, PP and PTR running and EN low, prints the supply current and the swing left on LCLK and a slot drive.
   * - 6
     - VDD ramps with EN high: flops power up at random, DONE reads high and the trims start apart.
     - serious
     - Reset while EN or BIASOK is low, released through a two-flop synchronizer on LCLK; unused states return to reset.
     - startup includes a supply ramp with EN high and prints BIASOK's rise; the Icarus reset test (tb/cal_sar_reset.sv, row logic_reset) fails on any unknown output.
   * - 7
     - A long PMOS input pair at 0.35 V loads the summing node, beta falls to about 0.1 and settling misses by 7 %.
     - serious
     - VCMI is 0.20 V with a short PMOS pair in its own n-well tied to its source.
     - settle and loop at every corner.
   * - 8
     - The whole-circuit runs do not fit CI's time.
     - serious
     - Tap benches run without a wake, taps_full is split by code_half, the tone before calibration comes from the spur run.
     - The README records each bench's CPU time at tt and the CPU minutes per simulated microsecond.
   * - 9
     - A 60 fF trim array would need MIM units smaller than the kit allows.
     - moderate
     - 2.1 fF units between a level pair about 112 mV apart, 132 fF a side, counted in beta.
     - The trim block's span, LSB and DNL bench is listed in signoff/pending.
   * - 10
     - Impulses on a 10-period grid are all sampled by one slot and read by one OTA, so a bit-line swap in another slot passes both tap rows.
     - serious
     - Successive code sets start 17 periods apart (prime to 10), so the sets of each run visit all five slots with both OTAs, and the codes rotate so that every tap sees every code.
     - tests/test_weights.py checks that the schedules visit every slot and OTA phase and that every code of every tap is swept; taps and taps_full.
   * - 11
     - PTR and PP still toggle the switch drivers in power-down, about 0.4 mA against 10 uA, while a bench that holds them still passes.
     - serious
     - phasegen gates CLK, PP and every PTR line with EN at its pin, so every switch is open and every driver static with EN low.
     - idle runs CLK, PP and PTR at their normal rates with EN low.
