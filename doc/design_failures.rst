Design failures
===============

Each entry is a failure met while the first circuit was built, with its cause and the fix that the sources now carry.

Wrapped port list of a netlisted cell
-------------------------------------
The whole circuit's operating point and transient gave NaN on every node. xschem wraps a long ``.subckt`` line into ``*+`` continuation lines, and the netlist rule restored only the first line, so phasegen lost its last ports, VDD and VSS among them. The netlist rule now restores the continuation lines too.

No operating point in power-down
--------------------------------
With EN low at time zero, the held capacitor plates, the switched ladder taps and the gated bias nodes float, and ngspice's operating point failed and fell back to a transient one. The whole-circuit benches now start from rest (``uic``) with the supply ramped over 10 ns, which is also the start-up that the part sees in use.

Internal nets merged with ports
-------------------------------
phasegen's internal nets ``en`` and ``ptr0`` merged with its ports EN and PTR0, because SPICE ignores case, so the drivers fought the bench and drew 100 uA. The internal nets were renamed ``enable`` and ``slotN``.

Slow bias start-up
------------------
The first bias took 460 to 530 ns to settle because its start-up injector let go at a low current and the core then grew slowly against the mirror gate loads. Separate output diodes keep those loads off the core, and a stronger injector lets go near the operating point, so the bias settles in 136 to 194 ns.

BIASOK stuck low at 1.32 V
--------------------------
BIASOK's threshold sink, a long NMOS gated by EN, grew with VDD and out-sank the PMOS copy, so BIASOK never rose. It now compares two PMOS unit copies against a half-current NMOS copy, with a small leak for the zero-current state.

Slow non-overlap paths
----------------------
The first phasegen had 6 to 10 gates per path, and the ending phases fell 285 to 475 ps after the edge at tt. NOR and NAND drivers straight from each pin channel brought them to 155 to 267 ps.

Finger width sets the threshold
-------------------------------
An 80 um single-finger PMOS showed a threshold of 0.72 V against 0.42 V with 5 um fingers, which left the OTA no headroom at ss_cold. Every OTA device now uses 2 to 5 um fingers, and the replicas copy their parent's finger width, which also removed a 70 uA common-mode current mismatch.

Low OTA gain
------------
A plain current-mirror OTA gave 25 dB, because the kit's LV devices have an intrinsic gain of only 7 to 27. NMOS and PMOS cascodes were added on the output branches, with the PMOS cascode gate from a diode-connected PMOS that tracks the corner and the NMOS cascode bias from a copy stacked on a triode device.

Weak ADC sampling switch
------------------------
With a 4 um NMOS ADC sampling switch, its RC dominated settling at ss_cold (2.1 %). The benches' ADC load is now behind a 16 um switch, and the datasheet states that the ADC's switch must be about 0.5 kOhm or less.

Comparator latch load
---------------------
A NAND SR latch fed straight from the StrongARM nodes loaded them differently depending on the stored state, and COMP stuck at its previous value for 0.5 mV inputs. Inverters between the latch nodes and the SR latch fixed it.

NMOS comparator pair starved at ss_cold
---------------------------------------
At the 0.405 V output common mode of ss_cold, a long-channel NMOS pair carries only about 1 uA/um, so meeting both the noise at ff_hot and the speed at ss_cold needed about 100 um a side. A PMOS pair (72 um, 0.2 um) has 0.6 V of gate drive there and is used instead of the plan's NMOS pair.

Slow output common mode at ss_cold (open)
-----------------------------------------
At ss_cold the tap weights of the first code set, 300 ns after EN, are half those of the later sets, so tap_error reads 138 %FS there while tt and ff_hot read under 1 %FS. The ADC-held outputs show the summers' output common mode at 40 mV at 300 ns, climbing about 0.6 mV/ns towards VOCM. A run of the bias and one summer alone at ss_cold shows why: the output reset switches share the ladder's VOCM tap with the outputs every period, and the tap, with 4 pF of decoupling behind the ladder's resistance, sags to 0.08 V at 100 ns instead of 0.34 V unloaded. The capacitive CMFB holds the outputs near the reset level, so the outputs and VOCM recover together and slowly. The planned fix is a low-impedance VOCM (a buffer or a stiffer tap) and a start-up check of the summers' output common mode in the startup bench. Until then the row stays in signoff/pending.

Spur script read the supply ramp as an edge
-------------------------------------------
The first spur runs reported -31 dBc at tt with 90 mVpp of signal, because the script took the supply ramp at the start of the record for DONE's rising edge and analysed the start-up. The script now looks for edges only once the supply is up and the signal is low, and a test with a ramped record covers it. The same runs analysed again give -44 to -61 dBc with 380 to 400 mVpp.

Output common mode lost at ss_cold
----------------------------------
In the first circuit, tap_error read 138 %FS and spur_cal -32.9 dBc at ss_cold. The CMFB refreshed its sense capacitors in reset through a transmission gate at about 0.48 V into the gate of the whole PMOS output source, 37 kOhm against about 1 pF at ss_cold, with a sense divider of 0.12. The output common mode fell to 0 V and climbed for a microsecond, so every code set of the taps run saw a different gain. The CMFB is now a two-phase switched-capacitor loop (cells/cmfb.sch) that steers a third of the output current, and a transmission gate shorts the outputs in reset, so no switch carries DC current from VOCM into the outputs. The full-scale impulse response of `make sim` at ss_cold now gives taps of 0.4234 to 0.4252, within 0.4 % of each other.

References dragged by the summers
---------------------------------
VOCM, VCMI, VCMS, VICM and the trim pair were taps of one 10.9 kOhm ladder. The output reset switches drew DC current from VOCM while the common mode was wrong, and the tap sagged to 0.08 V, taking the other taps with it. Each reference now has its own gated rppd string with MIM decoupling, and VICM comes from the input pair's own 50 kOhm resistors. The first VOCM string gave 0.355 VDD against the 0.379 it was drawn for, because its 2 um gate switch was a tenth of the string. The gate switches are now 8 um and the legs were re-ratioed for 0.375 VDD.

A switched-capacitor CMFB has no operating point
------------------------------------------------
The first runs of the new summer gave settling errors of 2.5 to 4.7 % at tt and ff_hot in a deck that started from its operating point. The sense and refresh capacitors float in a DC solution, so the loop started from an arbitrary charge and had not converged after three periods. Every bench of the summer now starts from rest with the supply ramp and runs at least 200 ns of normal operation before it measures.

Settling with the product's own bias
------------------------------------
With the bias cell in place of ideal 10 uA sources, the first circuit's summer settled to 1.62 % at ss_cold, and the new one to 0.67 % at ss_cold and 1.12 % at ff_hot (block decks with the bias cell and ideal phases, 400 ns from rest). At ff_hot the amplify phase starts with a 33 mV common-mode kick from the summing node's charge, and with 35 dB of OTA gain the differential output follows the common mode as it relaxes. At ss_cold the output was simply slow, because the bias gives 6.7 uA there. These attempts did not help: steering half of the output current from CMC (1.28 % at ff_hot), a larger sense capacitor (1.09 %), longer cascodes (1.35 to 1.57 %) and a wider NMOS cascode (1.5 % at ss_cold). VOCM had a narrow window, since ss_cold wanted 0.40 V or less and ff_hot 0.50 V or more. Two changes brought every corner inside the row. The PMOS cascode bias diode became 1/2 um, so the output sources keep their Vds at ss_cold, and the PBIAS copy in the bias cell became 1.3 times the unit, so the OTA tail carries 1.3 times more current. The same decks then gave 0.42, 0.29 and 0.69 % at tt, ss_cold and ff_hot.

Trim span short at ss_cold
--------------------------
The trim bench, driven by the bias cell's own trim levels through the summer, gave a span of only 90.8 mV at ss_cold with the first cut's 2.13 fF units, against the +-100 mV that the specification asks for. The levels sag under the arrays' switched load, and the finite loop gain takes a share of each step. The units are now 1.23 um square (2.47 fF), which gives 104.5 mV at ss_cold and a largest step of 3.81 mV at ff_hot, inside the 4.6 mV that the spur budget allows.

References still settling at BIASOK
-----------------------------------
With 1 um rppd strings, BIASOK rose while VTRH was still 47.6 mV low at ff_hot (24.5 mV at tt), and VTRL and VOCM took 155 and 115 ns to reach 1 % against BIASOK's 65 ns. Only the logic's wait before the search covered the gap. The VOCM and trim strings are now 3 um wide with 24 um gate switches, and the VCMI string 2 um wide with a 16 um switch, so their source resistance is a third and a half of what it was and the ratios stay. The strings draw about 0.4 mA more at 1.2 V. In the startup bench every reference now reaches 1 % within 105 ns of the start, and the row biasok_references holds each within 1 % at BIASOK (0.36 % at tt, 0.12 % at ss_cold and 0.58 % at ff_hot, signoff sim of startup before the last CI run). The error is read just before the first clock edge after BIASOK's rise, where the references are used. Read at BIASOK's own instant, VOCM at ff_hot showed 5.8 mV of the summers' switching ripple, which the first version of the figure counted.

Finger widths in the drawn OTA
------------------------------
The first drawn OTA used 3 um fingers in the NMOS mirrors and 5 um in the tail, and the extracted core's output common mode came out 35.5 mV low. A DC check showed that 3 um NMOS fingers carry 4.5 % more current per um than the 2 um fingers of the replica, so the replica no longer matched the output branches. The layout now keeps the schematic's finger widths (2 um mirrors, 10 um tail fingers).

Spur sample stopped by the solver
---------------------------------
The second mismatch sample of spur at tt stopped with 'timestep too small' at 270.8 ns, so that sample gave no value. In each of three reruns it stopped at the same instant, 270.841 ns. It stops 0.84 ns into a period, as AMP of OTA A and RST of OTA B finish rising and OTA A's CMFB gates switch, while the logic's inputs sit at the rails. The step fell from 48 ps by a factor of 8 twelve times without a converged point, and ngspice named no node. On the run cut to 271.5 ns, gmin=1e-11 and itl4=50 stopped at the same instant. A shunt of 1e12 Ohm on every node, reltol=5e-4, 100 ps bridge edges and ngspice's default vntol (1e-6) and abstol (1e-12) each carried the run through, because each moves the time points before it. The whole-circuit and block decks now keep the default vntol and abstol, the only one of these that adds nothing to the circuit and changes no timing. On the cut run, six runs side by side, it took 3 % more CPU time than the others that ran through. In the whole CI run that followed, a spur run took 19.7 to 25.7 CPU-minutes against 13.4 to 21.6 in the run before, but the comparator, phasegen and loop decks, which did not change, also took 20 to 40 % more, so the two runs do not separate the cost of the tolerances from the machine's load. All nine samples ran through in that CI run. The cause inside the models was not found, so another sample may still stop this way.

Another sample did. With the merged extraction and the sine at fs/20, the first sample at ss_cold stopped the same way at 276.414 ns, 1.4 ns into a period of the wait before the search. The same deck with maxord=2 stopped at the same instant, while reltol=5e-4, a largest step of 0.4 ns, or a different set of saved nodes each carried it through, so the stop again follows the time points and not the circuit. A rerun inside the deck with a tighter reltol carried the record through, but ngspice's message stays in the log and signoff rightly fails such a run. spur now takes a largest step of 0.4 ns, and all nine samples ran through with it (`signoff sim signoff/baytap.toml spur`, three corners, this shell's ngspice).

Spur input period against the slot rotation
-------------------------------------------
With the ready time taken from spur, two of the three mismatch samples at tt failed the check that the last two input periods agree within 1 mV (1.04 and 1.58 mV), while the output had settled well before DONE. The sine at fs/16 repeats every 16 periods, but the slots and the two OTAs repeat every 10, so one output and phase of the input came from a different slot in the next input period, and the slots' own mismatch moved it by more than 1 mV. The same record without mismatch agreed within 0.05 mV. The input is now a sine at fs/20, whose period holds two whole rotations of the slots and the OTAs, so the compared outputs come from the same slots. The three samples at tt then agreed within 0.06 mV. An input at fs/10 would have needed only half the record, but its fifth harmonic falls on fs/2, and at fs/20 only the tenth does. The spur window now holds exactly one input period, so any pattern that repeats every 10 periods falls wholly into the even bins of the spectrum, fs/2 among them, instead of leaking over every bin. The worst calibrated tone at tt reads -42.3 dBc, against -43.1 dBc from the same samples at fs/16.

Phase windows from the STROBE edge (open)
-----------------------------------------
The plan wants every ending phase to fall 150 to 250 ps after the STROBE edge, with TOP 60 to 100 ps ahead of ACQ. The phase generator times both STROBE and the ending phases with gate delays from the CLK pin, and STROBE follows the pin by 149 ps at ff_hot, 203 ps at tt and 319 ps at ss_cold, a ratio of 2.1 between the fast and slow corners. Any lead built from gates scales the same way, so a phase that falls 200 ps after STROBE at tt would fall about 145 ps after it at ff_hot and about 310 ps after it at ss_cold, outside a 100 ps window at both ends. The TOP lead alone spans 71 to 141 ps for the same reason. Meeting both windows needs a delay that does not follow the transistors, such as an RC from rppd and MIM or a delay line locked to CLK. Today the ending phases fall between 99 ps before and 75 ps after STROBE, AMP falls 23 to 30 ps after it while the comparator still integrates, and the comparator, cosim_check and spur rows are met with that timing. The rows stay in signoff/pending with these figures.

Comparator noise at ff_hot (open)
---------------------------------
The comparator's input-referred noise, estimated from the input pair's gm integrated over one strobe, is 184 uV rms at ff_hot against the plan's 150 (139 uV at tt, 92 uV at ss_cold). The integration is shortest at ff_hot. Integration capacitors of 12.5 um brought ff_hot to 159 uV, but the comparator then made 8 wrong decisions at ss_cold on 0.5 mV, so that change was dropped. The calibration takes a majority of three strobes for its last two decisions against this noise, and spur_cal is met on every sample.

Model fitted from one slot
--------------------------
The model's first path run held one slot of the delay line, so that only the summer and one slot's tap units would be fitted. Its bit gains predicted the whole circuit's taps 2.0 to 2.4 % high at tt (model agreement 2.04 %FS against 1). In the whole circuit four units are read into the summing node in every period, each loading it with 15 Cu whatever its code, and one slot gave the summer only one, so its feedback factor and with it the closed-loop gain were too high. The path run now holds the whole delay line and both summers, and only its codes differ from the agreement's pair: one bit on each tap, so that the fit finds every bit's gain. The agreement at tt fell to 0.34 %FS.

Path sets that tie taps and bits
--------------------------------
The first pair of path sets, 8 4 2 1 and 1 2 4 8, put each bit on two taps that share no other bit, so the fit's equations split into two groups, and the share of gain between tap factors and bit gains of one group against the other was left open. The fit took the least-squares solution of smallest norm, and a known answer in tests/test_model.py came back 0.46 % off. The sets are now 8 4 2 1 and 4 2 1 8, which link every tap to every bit through one chain, and the fit fails when its equations lose rank.

Comparator judging the collapsing output
----------------------------------------
The comparator was wired through its mux straight to the searched OTA's output, and decided for up to 1.7 ns at ss_cold while AMP fell 23 to 30 ps after STROBE and the output moved into reset. So it judged a different voltage from the one that the ADC holds, and its threshold appeared at least 5 mV apart for the two OTAs on the first mismatch sample at ss_cold (spur_cal -33.4 dBc). The mux switches now sample the output onto 152 fF MIM caps a side and open on STROBE's rise. Six versions were simulated at ss_cold before the present one: NOR-gated NMOS switches alone (1.88 ns decision, 57 % of the held difference lost to the pair's drain-gate coupling while it integrates), then neutralization and common-mode compensation caps (17 % lost), a tail discharge (1.98 ns, dropped), a late strobe with larger reset discharges, an equalizer between the pair's reset and tracking (1.66 ns), and a ratioed enable gate (hold 93 ps after STROBE). The held pair's kT/C now enters the noise estimate, which puts comparator_noise further from its 150 uV (219, 174 and 261 uV at tt, ss_cold and ff_hot). With the new CMFB, the bias cell and the two-cycle search, spur_cal reads -48.9, -42.7 and -40.8 dBc at worst at the three corners (signoff sim of spur before the CI run).

Common-mode step when the comparator joins an OTA
-------------------------------------------------
With Cr/Cs = 1 the CMFB left OTA A within 1 mV of its settled common mode at its first decision, but joining the comparator stepped an OTA's output common mode by 15 to 25 mV, first OTA A's as CAL rose and then OTA B's as SEL moved, and OTA B's first decision came one exchange later. Its common mode then moved by up to 2.6 mV between its first and last decision with the direct comparator and by up to 1.02 mV with the sampled one, against the 1 mV that the wait is meant to leave. The logic now skips two results after SEL moves instead of one, and waits 12 cycles instead of 10 before OTA A's search, which adds 4 cycles to the wake.

Trim latches open on a changing window
--------------------------------------
In the first draft of the two-cycle search, the trim latches passed the trial code whenever the PP flop of the falling edge marked the searched OTA's result. That flop changes on the same edge that opens the latches, so for its clock-to-output delay the latches passed a trial code computed from the previous PP, and a trim line pulsed in the middle of the searched OTA's amplify period at every other falling edge. The logic bench counted 230 trim changes outside the low phase of their OTA's reset period. The window is now a flop of the rising edge that takes the inverse of the last PP capture, so the latches' inputs change only in the decision's own low phase, and there only while COMP's flop settles.

Latch reset folded into the clock
---------------------------------
With a reset to mid-code on the trim latches, synthesis has no latch with a set input in the kit's library, so it built each latch from a plain one with its enable gated by the synchronizer (a NAND of sync_second and LCLK) and a mid-code mux on D. The flow then inserted four delay cells on sync_second for the gating check, the fast corner still missed its hold check by 1.11 ns, and the slow corner its setup by 0.76 ns. The latches now have no reset: in reset the search registers hold mid-code, and the phase generator holds LCLK low while EN is low, so the open latches pass mid-code at once. The logic bench's clock is gated with EN as the phase generator gates it.

Latch paths read as zero slack
------------------------------
OpenSTA gives a latch's D pin zero slack whenever its path borrows time inside the open phase, so the flow's worst setup slack read 0.000 ns at the fast corner while every path had margin. flow/sta.tcl now skips latch D pins that borrow inside their window (a negative slack there still counts) and takes the paths from the latches' outputs, which carry the borrowed time. The first route also required the trims 1 ns before the rising edge, like SEL, CAL and DONE, which missed by 0.54 ns at the slow corner. The trim arrays take their code when AMP rises, 0.39 ns after CLK at ff_hot, so the trims are now required at LCLK's rising edge, and the routed block has 0.29 ns of setup slack at the slow corner and 0.53 ns at the fast one.

ADC switch closing while its OTA resets
---------------------------------------
The benches closed the ADC's switch 0.3 ns after the CLK edge that starts its OTA's period, and the datasheet said only how strong the switch is and when it opens. At ss_cold the phase generator raises AMP 0.81 ns after that edge, so the switch joined the OTA while it was still in reset. An ADC that holds its previous sample until its switch closes then puts part of that sample on Cf as the reset opens, and the OTA's next output carries a share of its previous one. The datasheet and the README now require the switch to close no earlier than 0.85 ns after that edge, every bench's ADC switch closes there, and the row phasegen_amp_rise_last holds AMP's rise inside it. With the later close, ``signoff sim`` gave tap_error 0.64 %FS at ss_cold (taps) and sumcore's settle_error 0.76 % there, up from 0.64 %, since the held sample now joins the output during the amplify phase.

Calibration yield below 99.9 % (open)
--------------------------------------
`make yield` calibrates the fitted model over 10,000 fixed-seed draws at each corner, with the summer's output noise and the comparator's noise on every strobe and the majority of three for the last two decisions. The fs/2 spur after calibration meets -38 dBc on 99.82 % of draws at tt (median -50.0 dBc, worst -36.3), 99.96 % at ss_cold (worst -37.2) and 99.60 % at ff_hot (worst -35.2), on the fits of the CI run of eb9dc58. Every draw ended inside the trim range. The misses come from decisions near the threshold, where the summer's own output noise of 0.63 to 0.86 mVrms, five times the comparator's, moves a decision by a step. The yield is below the plan's 99.9 % at tt and ff_hot, so the plan's fallback applies: a finer trim segment for the last decisions. It is not built, and signoff/pending lists it as trim_fine_segment.

Model fault run one corner at a time
------------------------------------
In the first CI run with the model bench, its seven block runs took 14 to 15 minutes a corner one after the other. signoff runs a planted fault's row one corner after the other, so the fault on the tap units kept CI busy for about 40 minutes on one core after the other checks had ended, and the whole `.ci/run` took about 110 minutes on 8 cores. The bench now runs its block runs three at a time, each ngspice run with one thread in a folder of its own, which gave the same figures at tt in 6.4 minutes.

Spur after calibration at ss_cold on new mismatch draws
-------------------------------------------------------
Once every bench simulated the merged extraction, the fs/2 tone after calibration read -33.4 dBc on the first mismatch sample at ss_cold and -39.8 dBc on the third, against -38 dBc, where the per-finger extraction had given -51.1 dBc at worst. The merged netlist holds fewer devices, so the fixed seed draws a different mismatch for every device, and these are new samples rather than the old ones moved. On the first sample OTA A ends at code 32, 5.75 mV below zero of held output, because the comparator judged code 33 (2.2 mV below zero) high, while OTA B ends at code 29, 2.85 mV above zero, because it judged code 30 (6.1 mV above zero) high and code 29 low. The comparator's threshold therefore lay at least 5 mV apart for the two OTAs, where the plan has it common to both. At ss_cold the comparator takes about 1.7 ns to decide, while the searched OTA's AMP falls 23 to 30 ps after STROBE and its output collapses into reset, so each decision can depend on how that OTA's output collapses (design review R15). That is the likely cause, and it was not isolated in a separate run. The fix, a copy of the output sampled at the strobe on which the comparator decides, is not built, and spur_cal stays in signoff/pending with these figures. The sampled comparator removed it (see Comparator judging the collapsing output): the same three samples at ss_cold read -42.7, -48.0 and -49.4 dBc.

CI over its CPU budget (open)
-----------------------------
A whole `.ci/run` took 431 CPU-minutes against the 200 that keep a 2-core machine inside 120 minutes. Five attempts were made, each measured on its own:

1. Giving every transient a largest step of 0.5 ns in place of the 50 ps that `.tran 50p T` pins. The taps bench at tt took 9.7 CPU-minutes instead of 17.4, and no weight moved by more than 0.036 %FS.
2. Solver settings, on the taps deck at tt cut to 150 ns (105 s of CPU, 2301 time points, 8501 iterations). chgtol=1e-13 cut the time points to 1514, but the full taps run then moved error_pct from 0.77 to 0.98 %FS (2.05 %FS with 1e-12), so it was dropped. Trapezoidal integration (85 s) and trtol=14 (92 s) gave less. vntol=1e-4 and abstol=1e-9 changed nothing. Smooth tanh-shaped clock and pointer sources in place of the 50 ps pulses took fewer time points (1798) but more iterations (11779) and 138 s. Most time points follow the sources' breakpoints, about 12 for each 50 ps edge.
3. The block decks settle, trim and cosim_check now use the whole-circuit benches' reltol=1e-3 in place of 1e-4. settle's error at ss_cold moved from 0.534 to 0.529 % (3.1 CPU-minutes), trim's largest step at ff_hot from 3.811 to 3.807 mV (5.1 CPU-minutes), and cosim_check's codes and cycle counts did not move (2.7 CPU-minutes, from about 8). The wait before the search is now 24 cycles instead of 40, which the references allow now that they settle before BIASOK.

4. Searching both OTAs at once, each on its own periods, with SEL switching the comparator to the amplifying OTA at every mid-period. BIASOK to DONE took 64 cycles instead of 109, and wake at tt took 9.6 CPU-minutes instead of about 18. In the whole CI run that followed, spur_cal missed at ff_hot on one sample (-37.65 dBc). Its record shows OTA A settling at -1.7 mV and OTA B at -6.4 mV of held output, 4.7 mV apart with a 3.8 mV step, because the comparator's threshold differed by a few mV between the two mux paths. The mux now switched every period, so its charge lands on the amplifying OTA's output in mid-amplify, and at ff_hot the low loop gain leaves part of it at the strobe. SEL was returned to one OTA for each whole search, which kept both OTAs within one step on all nine samples of the CI run before, and only the shorter wait was kept.

5. Shorter records, and a measurement of where a whole-circuit run spends its time. The start-up cases now end at 260, 290 and 420 ns instead of 330, 350 and 620, and bias_startup (69.9 to 94.9 ns) and biasok_references (0.12 to 0.58 %) did not move. spur reads 16 outputs of a sine at fs/16 in place of 32 outputs at 3 fs/32, so each of its nine runs ends 80 ns sooner, and idle runs 150 ns of operation before EN falls instead of 250. On the wake deck at tt cut to 160 ns, ngspice took 17.8 time points per ns after start-up and 3.8 Newton iterations per point, and 90 % of its time went to loading the matrix, three quarters of that inside the PSP model (perf). maxord=3, vntol=1e-4 and abstol=1e-9 changed the iterations by less than 2 %. The extracted core costs about a quarter more than its schematic, because Magic extracts every finger as a device (208 in each OTA against 25 instances). Four runs side by side took 27 % more CPU time each than one run alone.

On the machine of those runs, these figures set a floor. Each spur run has to power up, calibrate and read its outputs, about 600 ns of the whole circuit at about 1.3 CPU-seconds per ns, so the nine spur runs alone need about 120 CPU-minutes, and wake, taps and taps_full add about 100 more. The budget cannot be met with the rows' runs on this simulator without a faster calibration or fewer whole-circuit runs. The CI run with these changes took 556 CPU-minutes of user time and 82 minutes on 8 cores, against 476 and 67 before. The decks that did not change took 20 to 40 % more CPU time than in the run before, so the machine's load moved the total as much as the changes did.

6. The merged extraction and one calibration run. Every bench now simulates the summing core with the parallel fingers of each device merged (1,321 PSP devices in the whole circuit against 1,711), and the wake time comes from the spur runs, so the wake bench left the configuration. spur's record grew by about 110 ns for the two input periods that its wake time compares. The CI run of 87115f2 took 169 CPU-minutes and 24 minutes on 8 cores, and three more runs of the same circuit, with only documentation and tests changed, took 201, 206 and 214 CPU-minutes and 29 to 30 minutes with the same figures, so the budget is met in one run of four. Most of the gain is the machine, not the design: on the machine of that run the last landing's taps run at tt took 9.2 CPU-minutes against the 17.6 to 18.1 recorded in its own CI, so the same benches run about 1.9 times faster there, and on a machine as slow as that one this CI would take about 330 to 390 CPU-minutes. The README gives each bench's CPU time.
