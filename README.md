# baytap

baytap is a 4-tap switched-capacitor feed-forward equalizer for the receive path of a wireline link, built on IHP SG13G2. It samples a differential input at 200 MS/s and hands

    y[n] = g (c0 x[n-1] + c1 x[n-2] + c2 x[n-3] + c3 x[n-4])

to the link's ADC, with a 5-bit sign-magnitude code on each tap. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C and calibrates the offset of its two summing amplifiers at every release from power-down.

The signal path is passive up to the summing node. A differential NMOS source follower drives a parallel analog delay line of five sample-and-hold slots, one more than there are taps, so that every slot acquires for a whole 5 ns period. Each slot holds four binary tap units of cap_cmim capacitors. Unit r of the slot that acquired r+1 periods earlier is read into the summing node, so the tap coefficients rotate with the slots and every stored charge is read once. Two current-mirror OTAs take turns: the one selected by PP amplifies for a whole period while the other resets with its outputs shorted. A two-phase switched-capacitor CMFB sets each OTA's output common mode in both phases. At start-up a successive-approximation search nulls each OTA's output offset through one shared StrongARM comparator and a 6-bit trim capacitor array on each OTA.

```
 INP,INN --[inbuf: followers, VICM = mean of INP and INN]--BUFP,BUFN--[tapdac x4: sign, bits]--bit lines--+
                      slot 0..4: 4 shunits each (acquire on PTR[k], read unit r on PTR[k+r+1])            |
                                                                                              top plates |
                                  SUMP,SUMN bus --(PP)--[summer A: OTA, SC CMFB, Cf, trim]-- OUTAP,OUTAN
                                                 \-(!PP)-[summer B]------------------------- OUTBP,OUTBN
                                                              [comparator + 2:1 mux]--COMP
 CLK, PP, PTR[4:0], EN --[phasegen: EN gating at the pins, non-overlap, drivers]-- phases, LCLK, STROBE
 EN --[bias: constant-gm, start-up, power-down, one gated string a reference]-- NBIAS, PBIAS, BIASOK, VCMI, VCMS, VOCM, VTRH, VTRL
 LCLK, EN, BIASOK, PP, COMP --[cal_sar]-- TRIMA, TRIMB, CAL, SEL, DONE
```

## Results

Every analog figure below was simulated in ngspice from the schematics, with the kit's models and estimated wire loads. No block is drawn yet and the model is not built, so no figure comes from an extracted layout or from the model. Each figure comes from the `signoff run signoff/baytap.toml` of `.ci/run` in a clean clone of commit ff663f3, and the run named beside it is a bench of signoff/baytap.toml, whose run folders are build/signoff/baytap/spec/BENCH/CORNER. A single run can be repeated with `signoff sim signoff/baytap.toml BENCH --corner CORNER`. That run ended SIGNOFF FAIL, because loop gave no value for loop_margin and cmfb_margin: its deck saved two vectors before the operating point, and ngspice then refused the sanity check that reads BIASOK, so signoff voided the run although the deck had printed its margins. That deck was mended in the next commit; the margins below are the ones the voided runs printed, and `signoff sim signoff/baytap.toml loop` of the mended deck is recorded in the closing line of this section. Every other row that failed is listed in signoff/pending, and `make check` stopped before signoff/sumcore.toml.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Tap weight error, all 31 codes of every tap (tap_error_typ) | at most 3 %FS | 0.58 %FS | | | taps_full, code_half 0 and 1 |
| Tap weight error, corner code set (tap_error) | at most 3 %FS | 0.77 %FS | 0.54 %FS | 1.53 %FS | taps |
| Common full-scale tap gain (reported) | | 0.413 V/V | 0.424 V/V | 0.383 V/V | taps |
| Settling error at the end of the amplify phase (settle_error) | at most 1 % | 0.11 % | 0.53 % | 0.15 % | settle |
| Output common mode from VOCM, end of amplify 200 ns after EN (reported) | | 1.0 mV | -0.5 mV | 28.1 mV | settle |
| fs/2 spur after calibration, worst of 3 mismatch samples (spur_cal) | at most -38 dBc | -43.3 dBc | -49.1 dBc | -48.0 dBc | spur |
| fs/2 tone before calibration, worst of 3 samples (reported) | | -20.0 dBc | -22.5 dBc | -19.0 dBc | spur |
| Enable to a calibrated and settled output (wake_time) | at most 1000 ns | 650.5 ns | 720.6 ns | 610.5 ns | wake |
| Supply current in power-down, CLK, PP and PTR running, with the logic's leakage bound (idle_current) | at most 10 uA | | | 6.98 uA (3.18 uA of transistors, 3.8 uA logic estimate) | idle |
| Power at 200 MS/s (power) | at most 15 mW | 5.74 mW | | | taps |
| Differential loop phase margin (loop_margin) | at least 60 deg | 91.1 deg | 94.1 deg | 98.3 deg | loop |
| Common-mode loop phase margin (cmfb_margin) | at least 45 deg | 92.4 deg | 87.4 deg | 109.9 deg | loop |
| Bias start-up to 1 % of its current (bias_startup) | at most 300 ns | 79.9 ns | 94.9 ns | 69.9 ns | startup |
| Logic bench failures (logic_bench) | 0 | 0 | | | logic |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic |
| Routed logic DRC and antenna violations (flow_violations) | 0 | 0 | | | flow |
| Setup and hold slack of the logic, slow corner | at least 0 ns | 0.59 and 0.24 ns | | | flow |
| Setup and hold slack of the logic, fast corner | at least 0 ns | 0.93 and 0.07 ns | | | flow |
| Model against transistors (model_agreement) | at most 1 %FS | not built | | | |
| Integrated output noise, an estimate from .noise with sampled kT/C (stretch) | at most 1000 uVrms | 773 uVrms | 663 uVrms | 876 uVrms | noise |
| SFDR at fs/8 on the model (stretch) | at least 40 dB | not built | | | |

The project's own rows hold the plan's block targets and every failure count that a bench prints. Their figures at the three corners are in build/signoff/baytap/spec/table.md of a run, and those not met are in signoff/pending with their figures: the comparator's noise at ff_hot, and phasegen's fall window and TOP lead measured from the STROBE edge. The trim array spans +-104.5 mV at ss_cold, +-114.3 mV at tt and +-117.5 mV at ff_hot, with a largest step of 3.81 mV and DNL below 0.01 LSB over codes 24 to 40 (trim), and the references' settling, their errors at BIASOK and BIASOK's rise are printed by startup. The summing core's own configuration, signoff/sumcore.toml, runs settle again; its row stays open until the core is drawn. doc/crossings.md holds the block benches at the crossings of the ranges (`make crossings`), and doc/datasheet.md the block figures.

The mended loop deck was run on its own with `signoff sim signoff/baytap.toml loop --corner tt,ss_cold,ff_hot` in a clean clone of commit 4944d07. It met both rows, with the same margins as above and no error: 91.1, 94.1 and 98.3 deg differential, and 92.4, 87.4 and 109.9 deg common mode. In the same clone, `signoff run signoff/sumcore.toml` ended SIGNOFF OPEN. Its settle row was met on the schematic (0.53 % worst, at ss_cold), and it stays open until the core is drawn.

## CPU time

Each ngspice run is one thread. The whole of `.ci/run` took 431 CPU-minutes of user time and 65 minutes on 8 cores, against an aim of 200 CPU-minutes, so it does not yet fit a 2-core machine's 120 minutes; signoff/pending lists it. The whole circuit runs at about 12 CPU-minutes per simulated microsecond at tt without the logic (taps) and about 19 CPU-minutes per microsecond with it (spur). The CPU time of each run was read from the process table while that `.ci/run` ran, so the per-run figures are approximate; the sum is the user time of the whole run:

| Bench | Simulated | CPU-minutes a run | Runs in CI |
|---|---|---|---|
| taps_full | 1.18 us of the whole circuit | about 19 | 2 (tt) |
| taps | 0.76 us of the whole circuit | about 10 | 3 |
| spur | about 0.85 us of the whole circuit and the logic | 16 at tt, about 23 at ss_cold, about 19 at ff_hot | 9 (3 samples a corner) |
| wake | about 0.85 us of the whole circuit and the logic | about 18 | 3 |
| startup | three starts of the core, 1.3 us in all | about 18 | 3 |
| trim | 0.43 us of the core without the comparator | about 13 | 3 |
| settle | 0.25 us of the core without the comparator | about 7 | 3, and 3 more in signoff/sumcore.toml |
| cosim_check | bias, phasegen, comparator and the logic | about 8 | 3 |
| idle | 0.81 us of the whole circuit, mostly in power-down | about 10 | 1 (ff_hot) |
| comparator, phasegen, inbuf | block transients | 2.5, 1.3 and 0.3 | 3 each |
| loop, noise | block AC and noise | about 1 and 0.3 | 3 each |
| flow, logic | synthesis to routing of cal_sar; Icarus bench and reset test | about 5; seconds | 1 each |

## Using it

Two commands set everything up and run on a fresh machine with the chip tools installed:

    make sim      # build the netlists, then the whole equalizer's impulse response (CORNER=tt|ss|ff TEMP=.. VDD=.. C0..C3=codes)
    make check    # build everything from source, run the tests, then signoff run on each configuration in signoff/

`make sim` takes the corner's supply and temperature unless you give them, prints its progress and conditions, and lists each tap's code, measured weight, ideal weight from the common gain and error in %FS. `make cal` runs the wake-up with the calibration logic and prints the search decision by decision, the final trims, DONE and the ready time. `make crossings` runs the block benches at the crossings of the ranges, outside CI. `make cosim` builds the co-simulation library of the logic once.

The project needs `signoff`, the sign-off command installed on the machine. `make check` ends with its verdict. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the state of this circuit.

## Ports

| Port | Dir | Description |
|---|---|---|
| INP, INN | in | Differential input, common mode 0.85 V (0.80 to 0.90), 400 mVpp differential full scale, 100 kOhm differential load |
| OUTAP, OUTAN | out | OTA A output, valid at the end of periods with PP high |
| OUTBP, OUTBN | out | OTA B output, valid at the end of periods with PP low |
| CLK | in | 200 MHz clock, a rising edge starts a period |
| PP | in | Ping-pong phase, CLK divided by 2, high selects OTA A |
| PTR[4:0] | in | One-hot rotation pointer, PTR[k] high while slot k acquires |
| C0[4:0] .. C3[4:0] | in | Tap codes, bit 4 is the sign, static in operation |
| EN | in | High releases power-down and starts calibration |
| DONE | out | High once both OTAs are calibrated and the delay line has refilled |
| VDD, VSS | supply | 1.08 to 1.32 V |

The link's ADC samples OUTA and OUTB on its own alternating switches. The benches load each output with 200 fF per side behind a 16 um kit switch, and the equalizer's settling assumes a switch of about 0.5 kOhm or less.

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem schematics of the leaf cells: inbuf, tapdac, shunit, ota, cmfb, trimdac, comparator, phasegen, bias |
| spice/ | hand-written SPICE above the leaves: slot, summer, core (everything but the logic), baytap |
| rtl/ | cal_sar.sv and the wrapper that ngspice's d_cosim needs |
| tb/ | one ngspice deck per bench, and the logic's SystemVerilog benches |
| scripts/ | the tap-bench schedule and stimulus generator, weight extraction, spur, wake, start-up and trim measurements, the crossing runner |
| flow/ | the stock OpenROAD flow of the logic |
| layout/ | the Magic script that draws the summing core (ota, cmfb) and the script that plots it |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures, crossings, plots |
| tests/ | pytest tests of the measurement scripts, their cases, and the planted faults |

tb/taps_full_stim.inc and tb/taps_stim.inc are generated by scripts/stimulus.py, and tests check them. doc/crossings.md is generated by scripts/crossings.py, doc/sumcore_layout.png by layout/plot.py and doc/tap_weights.png by scripts/plot_taps.py.
