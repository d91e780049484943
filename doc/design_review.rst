Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Two more cases came from a second review of the plan, the first transistor-level circuit showed four faults of the plan, a review of their fix added five more, a review of the first circuit's netlists and benches added ten, a review of the circuit with its corners closed and its summing core drawn added ten more, the error-and-noise model found three faults of the plan, a review of the faster calibration sequence found five, and a whole-core run at ss_cold found R21. Each row is a failing case, with the fix that the plan or the circuit now carries and the run that covers it. Severity is serious where a binding row of the specification would be missed.

Review of the plan
------------------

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
     - On transistors, spur releases EN in a period with PP low and cosim_check in a period with PP high, so both phases are run with the product's comparator and logic (cosim_check took over the PP-high release from the wake bench, which is now only `make cal`); the logic bench (row logic_bench) checks the PP parity of every decision for both EN phases, and the planted fault tests/faults/pp_parity.patch must fail it.
   * - 2
     - The spur budget counted one LSB where a whole final step plus decision noise applies, -36.7 dBc at ff_hot.
     - serious
     - Trim span set at 1.08 V, DNL at most 0.2 LSB over codes 24 to 40, comparator noise at most 0.15 mV rms, majority of three strobes for the last two decisions.
     - trim (span, LSB and DNL at every corner), comparator (noise), spur (final codes and trim step); `make yield`, the model's yield over 10,000 calibrations at each corner (99.82, 99.96 and 99.60 % at -38 dBc or better on the fits of the CI run of eb9dc58, row M1).
   * - 3
     - Impulse pairs an odd number of periods apart are read by different OTAs, and half the offset difference stays in the weight.
     - serious
     - Both halves of a pair are 10 periods apart, so they use the same slot and the same OTA.
     - tests/test_weights.py (unequal OTA offsets cancel), tests/test_stimulus.py (pair spacing in the committed stimulus), taps_full and taps.
   * - 4
     - A fixed 80-cycle wait leaves no window for the offset before calibration, and input data or stale samples reach the comparator and the output.
     - serious
     - The logic leaves reset on BIASOK, raises CAL at once (followers on VICM), waits 24 cycles and raises DONE 6 cycles after CAL falls. The plan's 40 cycles became 24, because every reference settles to 1 % within 90 ns of BIASOK at every corner (startup), inside the 130 ns that the synchronizer and the wait take.
     - spur, with a sine running through calibration and a non-zero output after DONE, takes the tone before calibration from the end of the wait and the ready time (row wake_time) from the same run; `make cal` runs the wake deck with a square input toggling through calibration.
   * - 5
     - A free-running logic clock in power-down costs about 145 uA in silicon while the co-simulated logic draws nothing.
     - serious
     - CLK is gated with EN in a static gate at the pin, and the gated clock feeds the logic.
     - idle, with CLK, PP and PTR running and EN low, prints the current and the swing left on LCLK and a slot drive.
   * - 6
     - VDD ramps with EN high: flops power up at random, DONE reads high and the trims start apart.
     - serious
     - Reset while EN or BIASOK is low, released through a two-flop synchronizer on LCLK; unused states return to reset.
     - startup (supply ramp with EN high, BIASOK's rise); the Icarus reset test (row logic_reset).
   * - 7
     - A long PMOS input pair at 0.35 V loads the summing node, beta falls to about 0.1 and settling misses by 7 %.
     - serious
     - VCMI is 0.20 V with a short PMOS pair in its own n-well tied to its source.
     - settle and loop at every corner, and the crossing runs.
   * - 8
     - The whole-circuit runs do not fit CI's time.
     - serious
     - Tap benches run without a wake, taps_full is split by code_half, the tone before calibration comes from the spur run. The wait before the search is 24 cycles instead of 40, so BIASOK to DONE takes 94 cycles instead of 109.
     - The README records each bench's CPU time, the sum over CI and the CPU minutes per simulated microsecond.
   * - 9
     - A 60 fF trim array would need MIM units smaller than the kit allows.
     - moderate
     - MIM units between a level pair about 112 mV apart. The first cut's 2.13 fF units spanned only 90.8 mV at ss_cold under load, so the units are now 2.47 fF (156 fF a side).
     - trim, at every corner (rows trim_span, trim_dnl and trim_step).
   * - C1
     - Impulses on a 10-period grid are all sampled by one slot and read by one OTA, so a bit-line swap in another slot passes both tap rows.
     - serious
     - Successive code sets are placed so that the sets of each run visit all five slots with both OTAs, and the codes rotate so that every tap sees every code.
     - tests/test_weights.py and tests/test_stimulus.py check slot and OTA coverage and that every code of every tap is swept; taps and taps_full.
   * - C2
     - PTR and PP still toggle the switch drivers in power-down, about 0.4 mA against 10 uA, while a bench that holds them still passes.
     - serious
     - phasegen gates CLK, PP and every PTR line with EN at its pin, so every switch is open and every driver static with EN low.
     - idle runs CLK, PP and PTR at their normal rates with EN low.

Faults of the plan found in the first circuit, and the review of their fix
---------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The CMFB refreshed in reset through a mid-rail transmission gate into the whole PMOS source gate: 37 kOhm against about 1 pF at ss_cold and a sense divider of 0.12, so the output common mode takes a microsecond and tap_error reads 138 %FS.
     - serious
     - Two-phase switched-capacitor CMFB (cells/cmfb.sch): 22 Cu sense and 22 Cu refresh capacitors a side (20 and 10 Cu before item 23), refresh in amplify from VOCM and the replica level CMR, sharing in reset. CMC steers a third of the output current (32 of 96 um), so the divider is 0.397 to 0.440 over the corners, measured on the extraction as the change of CMC over a common-mode step of the outputs.
     - settle prints the output common mode's error from VOCM 200 ns after EN at every corner; taps at every corner.
   * - 11
     - VOCM, VCMI and the trim pair share one 10.9 kOhm ladder, so the summers' switching drags VOCM to 0.06 V and VCMI to 0.04 V at ss_cold.
     - serious
     - Each of VCMI, VCMS, VOCM and the trim pair has its own gated rppd string and MIM decoupling (cells/bias.sch). No reference carries DC current into a block.
     - startup, with the whole core switching on the references, prints each reference's 1 % settling and its error at BIASOK; spur prints VTRH - VTRL and VOCM during the search.
   * - 12
     - A wake figure taken from DONE alone is met while the output is still settling at ss_cold.
     - serious
     - Ready is the later of DONE and the output's last exit from a 1 %FS band of its final value.
     - spur prints ready_ns by this method on every mismatch sample (row wake_time), with scripts/wake.py and its tests.
   * - 13
     - VICM follows VDD, 115 mV away from the link's common mode at the corners.
     - moderate
     - VICM is the midpoint of two 50 kOhm rppd resistors from INP and INN (cells/inbuf.sch), with 1.4 pF, 34 ns.
     - inbuf prints the follower level with CAL high and low at every corner (rows follower_common_mode and follower_cal_common_mode).
   * - 14
     - With no DC path from VOCM into the outputs, gates tied to VCMI leave the OTA open loop for the whole reset.
     - serious
     - Gates to VCMI and a 10/20 um transmission gate (0.55 kOhm at 0.4 V on ss_cold) shorting OUTP to OUTN; the CMFB alone sets the common mode.
     - settle and loop (reset configuration) at every corner; spur's tone before calibration.
   * - 15
     - Two stacked NMOS diodes for VICM spread 0.76 to 1.02 V over the corners.
     - serious
     - VICM from the input pair's own resistors, as in item 13.
     - inbuf at every corner and at the crossings.
   * - 16
     - A 1/2 um CMFB switch has 115 kOhm at 0.55 V on ss_cold, 4.6 ns with 40 fF.
     - moderate
     - 10/20 um gates: 7.1 kOhm at the worst level between 0.35 and 0.60 V on ss_cold (0.555 V), 0.80 ns with the 113 fF refresh capacitor and 0.88 ns at wcs. Cr/Cs is 1 since item 23 (5/10 um gates and Cr/Cs = 1/2 before, 14 kOhm and 0.72 ns).
     - settle and startup at ss_cold. The worst cases come from DC sweeps of the gate from 0.30 to 0.625 V at ss_cold in scratch decks, which are not benches.
   * - 17
     - The power-down budget was already exceeded before the new reference strings.
     - moderate
     - Every reference string is gated off with EN. idle prints the current of each block and adds the logic's leakage as an estimate bounded from the slow library.
     - idle.
   * - 18
     - No on-chip comparison exists for a reference's final level.
     - moderate
     - BIASOK rises on the core current plus a delay, and every reference settles well inside that delay.
     - startup prints each reference's error at BIASOK beside its 1 % settling time.

Review of the first circuit
---------------------------

A review of the first circuit's netlists and benches, with short block decks at tt, ss_cold and ff_hot, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CMFB refresh gate passes CMR at mid-rail, 37 kOhm into 1 pF at ss_cold, so the output common mode falls to 0 V and climbs for a microsecond; this is the cause of tap_error 138 %FS and spur_cal -32.9 dBc at ss_cold.
     - serious
     - As item 10, with the OTA tail raised 1.3 times and the PMOS cascode bias lowered so that settling holds at every corner with the product's own bias.
     - settle (error and output common mode 200 ns after EN), taps and spur at every corner.
   * - R2
     - One ladder carries every reference, and summer switching drags VOCM and VCMI and shrinks the trim pair during the search.
     - serious
     - As item 11.
     - startup with its real loads; spur prints the trim pair and VOCM during the search.
   * - R3
     - wake.ready_ns was DONE minus EN, with an ideal output of zero.
     - serious
     - As item 12, with codes 15, -8, 4, -2, an input toggling through calibration, and the run void unless the last two 50 ns patterns agree within 1 mV.
     - spur (row wake_time), tests/test_wake.py and tests/test_spur.py.
   * - R4
     - settle, loop and noise biased the summer with ideal currents, ideal ladder levels and ideal phases; startup left the ladder unloaded.
     - serious
     - Every block bench drives its block from the product's bias cell, references and phasegen.
     - settle, loop, noise, startup and trim at every corner.
   * - R5
     - The stimulus generator wrote PWL times with four significant digits, so every time past 1000 ns rounded to a whole nanosecond.
     - serious
     - Times are written to six decimals of a nanosecond, and the committed stimulus files are parsed by tests.
     - tests/test_stimulus.py (times strictly rising, edges where the schedule puts them).
   * - R6
     - VICM was a ladder tap, the offset nulled about 115 mV from the follower's operating level.
     - moderate
     - As item 13.
     - inbuf.
   * - R7
     - Tests that could not fail, pytest's exit 5 accepted, and failure counts printed but read by no row, so signoff never ran those benches.
     - moderate
     - Every test can fail, `make check` needs pytest's exit 0, and every printed failure count has a row of the project's own.
     - pytest; rows comparator_decisions, cosim_failures, logic_unused_states and the block rows in signoff/baytap.toml.
   * - R8
     - idle and power left out the logic, and idle never saw EN fall from operation.
     - moderate
     - idle adds the logic's leakage as an estimate, labelled as such, and runs a second case where EN falls from operation.
     - idle.
   * - R9
     - CI took 420 CPU-minutes, with the largest transient step pinned at 50 ps and each taps_full half at 41 minutes.
     - serious
     - Largest step 0.5 ns, records end at their last measurement, tap schedules two sets per 22 periods. With the merged extraction and the wake time taken from spur (R12), CI took 169 to 214 CPU-minutes in four runs, and ci_budget in signoff/pending keeps it open.
     - The README's table of CPU times.
   * - R10
     - The pending list claimed that the fault check reruns the whole clean specification.
     - moderate
     - The logic fault is a [[fault]] entry with fails = "spec:logic_bench", which reruns that row alone.
     - signoff run, faults group.

Review of the corners and the drawn core
----------------------------------------

A review of the circuit with its corners closed and its summing core drawn found the cases below. Rows whose fix is not built yet stand in signoff/pending under the key named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - signoff/sumcore.toml listed bias, inbuf, tapdac, shunit, trimdac and phasegen, which have no layout, so signoff judged settle_error on the schematic and the drawn core was never signed off.
     - serious
     - signoff/sumcore.toml lists ota and cmfb only, and tb/settle.sp includes its neighbours' schematic netlists itself. signoff replaces the deck's own include of a listed cell, so the same deck serves signoff/baytap.toml.
     - `signoff run signoff/sumcore.toml`, settle_error on the extraction at every corner (0.163, 0.548 and 0.175 %), SIGNOFF PASS.
   * - R12
     - CI takes 507 to 556 CPU-minutes against 200. The drawn cells are simulated finger by finger (1,711 PSP devices in the whole circuit), and the wake bench repeats the power-up and calibration of every spur sample.
     - serious
     - Both configurations sign off on the project's own extraction of ota and cmfb with the parallel fingers of each device merged (layout/merge.py). spur prints the ready time, and the wake bench left the configuration. The calibration records are still the largest cost.
     - The README's CPU table: 169 to 214 CPU-minutes in four CI runs of the same circuit, with each bench's share; ci_budget in signoff/pending while the aim of 200 is not met in every run.
   * - R13
     - At ff, 85 C, 1.08 V the set -14 +12 -15 +7 gives 2.76 %FS against 3, the other taps' codes move one weight by 2.9 %, and `make sim` normalizes each tap by a full-scale set read on the other OTA, so the OTAs' 1.2 % gain difference enters every error.
     - moderate
     - Not built yet: more OTA gain at the low supply on the fast, hot corner, a row for the DC loop gain, and `make sim` normalizing on each tap's own OTA.
     - Pending, key loop_gain_crossing.
   * - R14
     - BIASOK stays high through a 10 ns EN-low pulse at ss_cold while the bias current falls to zero and VOCM to 0.158 V, and the logic leaves reset while the references recover.
     - moderate
     - BIASOK is the NOR of the core-current detector and an rppd and MIM delay that a 2 um NMOS empties within 4 ns of EN's fall, so it falls inside the datasheet's shortest EN-low time of 10 ns and its delay restarts.
     - startup's fourth case, a 10 ns EN-low pulse after a fast ramp: BIASOK is low for 9.2 to 9.6 ns of it (row biasok_pulse), and every reference is within 1 % at its re-rise (row biasok_references).
   * - R15
     - The comparator decides while its input collapses: AMP falls 23 to 30 ps after STROBE and the held output moves from 199 to 142 mV within the 1.7 ns decision at ss_cold, while tb/comparator.sp holds its input steady.
     - moderate
     - The comparator decides on a copy sampled at the strobe (item 20), and tb/comparator.sp drives it from the two summers.
     - comparator and spur_cal, as item 20; open: phasegen_hold_first and phasegen_fall_first, phasegen_top_lead_max as before.
   * - R16
     - The benches' ADC switch is described as 0.5 kOhm at ss_cold, but it is 0.39 kOhm at 0.405 V, 1.95 kOhm at 0.50 V and 9.3 kOhm at 0.55 V, and its charge injection leaves the held sample 2.8 % above the OTA output.
     - moderate
     - Not built yet: a transmission gate of 0.5 kOhm or less over the output range, or the switch stated as it is.
     - Pending, key adc_switch.
   * - R17
     - scripts/wake.py took the band exit one period early: the end of the last period outside the band is not yet a settled output.
     - minor
     - The output is ready at the end of the period after the last one outside the band.
     - tests/test_wake.py places the first settled period exactly; spur's ready_ns (row wake_time).
   * - R18
     - .ci/run installed its Python packages with the system's pip, which an externally managed Python refuses.
     - moderate
     - .ci/run installs them into a virtual environment under build/ that also sees the system's packages, and installs Debian's python3-venv where the venv module is missing.
     - .ci/run in a clean clone with an empty HOME. The install step alone was also run with /usr/bin/python3 (3.13, externally managed) first on PATH.
   * - R19
     - The README does not give make sim's code range and format, `make sim C0=16` ends in a traceback, no requirements are named, the tap plot has no legend or corner, and the layout plot has no scale.
     - minor
     - The README says that .ci/run installs requirements.txt into a virtual environment under build/, and the plots in doc/ carry a legend, their corners and, for the layout, a scale bar. The rest is not built yet.
     - Pending, key user_repairs.
   * - R20
     - spur's output is 383 to 398 mVpp against the specification's 400 mVpp.
     - minor
     - Not built yet: the input amplitude set per corner for 400 mVpp at the output.
     - Pending, key spur_swing.
   * - R21
     - An ADC switch closing while its OTA is in reset leaves part of its last sample in the OTA's next output.
     - serious
     - The datasheet requires closing at least 0.85 ns after CLK; the benches close there.
     - Rows phasegen_amp_rise_last and tap_error.

Review of the faster calibration sequence
-----------------------------------------

The plan's calibration was shortened so that the wake takes at most 450 ns at every corner, which also shortens the longest runs of CI. A review of its first draft found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The wake budget did not add up: 150 ns to BIASOK and 2 + 8 + 40 + 6 cycles is 430 ns, not 400, before the PP alignment, the changeover from OTA A to OTA B and the first ADC sample after DONE, and a spur run must also hold two input periods after DONE (160 ns at fs/16).
     - serious
     - BIASOK rises 59 to 97 ns after EN with every reference within 0.35 % (cells/bias.sch: a PBIAS diode of three devices to slew the tail gates, and an rppd and MIM delay started from EN). The wait is 12 cycles, a search 20, and the changeover 3, so BIASOK to DONE takes 61 to 64 cycles. spur's sine is at fs/5, whose odd period puts no harmonic on fs/2. Each OTA sees every phase of it once in 10 outputs, so the wake rule compares two patterns of 10 outputs, 100 ns after DONE, not the 50 ns that the plan counts.
     - Row wake_budget (spur.ready_ns at most 450 ns on every sample): 390.5, 410.6 and 380.5 ns worst at tt, ss_cold and ff_hot; rows biasok_delay and biasok_references (startup); the README's CPU table.
   * - 20
     - The shared bus leaves OTA A about 0.35 ns after the strobe while the latch resolves at 1.7 ns at ss_cold, so the bus switch's charge reaches the comparator but not the ADC, and each OTA is nulled to its own injection.
     - serious
     - The comparator's NMOS sampling switches conduct only while CAL is high, their OTA is selected and STROBE is low, and open on STROBE's rise onto 152 fF MIM caps a side (270 to 310 fF with the pair's gates), with an equalizer between the pair's reset and tracking and neutralization and common-mode compensation caps (cells/comparator.sch). The switches open 35 to 93 ps after STROBE, still 23 to 82 ps after AMP falls, by which time the output has moved by 0.19 to 1.05 % of its step.
     - tb/comparator.sp, driven by both summers with the phase generator and the bias cell, counts decisions against the sign of the output at the strobe (row comparator_decisions, none wrong at every corner) and prints the hold instant and tracking error; spur_cal on every sample, -48.7, -42.7 and -44.4 dBc worst at tt, ss_cold and ff_hot in the CI run of eb9dc58, where the direct comparator gave -33.4 dBc at ss_cold. Open: phasegen_hold_first (STROBE ahead of AMP's fall), and comparator_noise, which now counts the held pair's kT/C.
   * - 21
     - With COMP valid 1.7 ns after the strobe and the only LCLK edge inside the OTA's reset at 2.5 ns, COMP must pass a flop, the majority vote and the next-code logic in about 0.7 ns. A late COMP takes the previous strobe's result, and the zero-delay co-simulation cannot show it.
     - serious
     - COMP goes into a bare flop on the falling edge, and the trial code passes latches that are open while LCLK is low (rtl/cal_sar.sv), so it reaches the trim array inside the searched OTA's reset period and a decision takes 2 cycles. The latches' inputs depend only on registers of the rising edge and on the COMP flop, so a trim moves only in its own OTA's reset. flow/constraint.sdc gives COMP the comparator's slowest decision plus 0.2 ns as input delay, and requires the trims at the pins by LCLK's rising edge, since AMP rises 0.39 ns after CLK at ff_hot. The flow's STA carries the latches' borrowed time into their output paths.
     - The flow's rows setup_slack_slow and setup_slack_fast (0.32 and 0.54 ns) and the hold rows; the logic bench counts any trim change outside the low phase of its OTA's reset period, with COMP 1.9 ns after the strobe; cosim_check at every corner.
   * - 22
     - Interleaving the two searches saves nothing: the mux may join an OTA only in that OTA's reset, so strict alternation takes 3 cycles a decision, about 60 cycles for both searches against 41 in turn.
     - moderate
     - The searches run in turn, and one result is skipped as SEL moves to OTA B. A search takes 20 cycles (four decisions of 2 cycles and two majority decisions of 6).
     - cosim_check's rows cosim_search_a (CAL to SEL, 28.5 or 29.5 cycles), cosim_search_b (SEL to CAL's fall, 21.5 cycles) and cosim_wake_cycles (at most 60 cycles from BIASOK to DONE); the logic bench; the model's search against rtl/cal_sar.sv cycle by cycle in tests/test_model.py.
   * - 23
     - With Cr/Cs = 1/4 each exchange leaves 0.8 of the common-mode error, so 10 cycles leave a 100 mV error at 33 mV at the first decision, and a 1.2 % conversion to differential moves the MSB by 0.4 mV.
     - moderate
     - Cr/Cs = 1 (22 Cu sense and refresh capacitors a side, 10/20 um switches, cells/cmfb.sch and the redrawn core, sumcore SIGNOFF PASS) and a wait of 12 cycles. Joining the comparator steps an OTA's output common mode by 15 to 25 mV, so two results are skipped after SEL moves.
     - spur prints each OTA's common mode at its first decision against its last (cm_error_mv): 0.83, 0.95 and 0.72 mV worst at tt, ss_cold and ff_hot in the CI run of eb9dc58, within 1 mV with 0.05 mV to spare at ss_cold, and no row holds the figure (pending, key calibration_cm_wait).

Faults that the model finds in the plan
---------------------------------------

The model (model/baytap_model.py) is fitted at each corner from the model bench's block runs. The rows below compare its figures with the plan's budgets. The yield figures come from `make yield` on the fits of the model bench, 10,000 fixed-seed draws a corner.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The spur budget of row 2 takes the final step and the comparator's noise, but every strobe also sees the summer's own output noise (747 uVrms at tt, 629 at ss_cold, 863 at ff_hot in the fits of the CI run of eb9dc58, with the kT/C of the read units and the reset node), five times the comparator's. Decisions near the threshold then end a step away, and the model's calibration meets -38 dBc on 99.82 % of draws at tt, 99.96 % at ss_cold and 99.60 % at ff_hot, against the plan's 99.9 %.
     - serious
     - Not built yet: the plan's fallback, a finer trim segment for the last decisions (or more strobes in the majority).
     - `make yield`; pending, key trim_fine_segment.
   * - M2
     - The summer's DC loop gain from the loop bench (25.5 dB at tt, 31.5 dB at ss_cold, 15.0 dB at ff_hot) gives a charge-amplifier gain T/(1 + T) that puts the full-scale tap 2.1 %, 1.5 % and 4.8 % below the transistors' taps, so the loop bench's small-signal gain at the quiescent point does not give the tap gain that the plan's gain budget assumes.
     - moderate
     - The model takes the summer's gain from the path run's held outputs instead, and agrees with the transistors within 0.27, 0.65 and 0.27 %FS in the CI run of eb9dc58. The loop gain row of the crossing review stays open.
     - model bench (row model_agreement); pending, key loop_gain_crossing.
   * - M3
     - The model, whose comparator has one threshold for both OTAs, puts the worst spur of 10,000 draws at ss_cold at -37.2 dBc (fits of the CI run of eb9dc58), while the transistors give -33.4 dBc on one of three samples. The miss therefore comes from a threshold that differs between the two OTAs' decisions, the case of R15, and not from the trim step or the noise.
     - serious
     - The comparator decides on a copy of the output sampled at the strobe (item 20). spur_cal at ss_cold then reads -42.7 dBc at worst.
     - `make yield` against spur at ss_cold.
