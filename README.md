# baytap

baytap is a 4-tap switched-capacitor feed-forward equalizer for the receive path of a wireline link, built on IHP SG13G2. It samples a differential input at 200 MS/s and hands

    y[n] = g (c0 x[n-1] + c1 x[n-2] + c2 x[n-3] + c3 x[n-4])

to the link's ADC, with a 5-bit sign-magnitude code on each tap. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C and calibrates the offset of its two summing amplifiers at every release from power-down.

The signal path is passive up to the summing node. A differential NMOS source follower drives a parallel analog delay line of five sample-and-hold slots, one more than there are taps, so that every slot acquires for a whole 5 ns period. Each slot holds four binary tap units of cap_cmim capacitors. Unit r of the slot that acquired r+1 periods earlier is read into the summing node, so the tap coefficients rotate with the slots and every stored charge is read once. Two current-mirror OTAs take turns: the one selected by PP amplifies for a whole period while the other resets. At start-up a successive-approximation search nulls each OTA's output offset through one shared StrongARM comparator and a 6-bit trim capacitor array on each OTA.

```
 INP,INN --[inbuf]--BUFP,BUFN--[tapdac x4: sign, bits]--bit lines--+
 VICM ----^ (CAL)                                                  |
                      slot 0..4: 4 shunits each (acquire on PTR[k], read unit r on PTR[k+r+1])
                                                                   | top plates
                                  SUMP,SUMN bus --(PP)--[summer A: OTA, CMFB, Cf, trim]-- OUTAP,OUTAN
                                                 \-(!PP)-[summer B]----------------------- OUTBP,OUTBN
                                                              [comparator + 2:1 mux]--COMP
 CLK, PP, PTR[4:0], EN --[phasegen: EN gating at the pins, non-overlap, drivers]-- phases, LCLK, STROBE
 EN --[bias: constant-gm, start-up, power-down, ladder]-- NBIAS, PBIAS, BIASOK, VCMI, VCMS, VICM, VOCM, VTRH, VTRL
 LCLK, EN, BIASOK, PP, COMP --[cal_sar]-- TRIMA, TRIMB, CAL, SEL, DONE
```

## Results

Every analog figure below was simulated in ngspice from the schematics, with the kit's models and estimated wire loads. No block is drawn yet and the model is not built, so no figure comes from an extracted layout or from the model. The run named beside each figure is a bench of signoff/baytap.toml, and a single one can be repeated with `signoff sim signoff/baytap.toml BENCH --corner CORNER`.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Tap weight error, all 31 codes of every tap (tap_error_typ) | at most 3 %FS | 0.47 %FS | | | taps_full, code_half 0 and 1 |
| Tap weight error, corner code set (tap_error) | at most 3 %FS | 0.45 %FS | 138 %FS, unmet | 0.76 %FS | taps |
| Common full-scale tap gain (reported) | | 0.422 V/V | 0.183 V/V, first set | 0.416 V/V | taps |
| Settling error at the end of the amplify phase (settle_error) | at most 1 % | 0.19 % | 0.95 % | 0.18 % | settle |
| fs/2 spur after calibration, worst of 3 mismatch samples (spur_cal) | at most -38 dBc | -44.1 dBc | -32.9 dBc, unmet | -43.0 dBc | spur |
| fs/2 tone before calibration, worst of 3 samples (reported) | | -22.5 dBc | -19.6 dBc | -22.2 dBc | spur |
| Enable to calibrated and settled output (wake_time) | at most 1000 ns | 651 ns | 721 ns | 610 ns | wake |
| Supply current in power-down, CLK, PP and PTR running (idle_current) | at most 10 uA | | | 6.8 uA | idle |
| Power at 200 MS/s (power) | at most 15 mW | 4.34 mW | | | taps |
| Differential loop phase margin (loop_margin) | at least 60 deg | 90.9 deg | 96.7 deg | 90.4 deg | loop |
| Common-mode loop phase margin (cmfb_margin) | at least 45 deg | 100.4 deg | 99.1 deg | 102.7 deg | loop |
| Bias start-up (bias_startup) | at most 300 ns | 161 ns | 194 ns | 136 ns | startup |
| Logic bench failures (logic_bench) | 0 | 0 | | | logic |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic |
| Routed logic DRC and antenna violations (flow_violations) | 0 | 0 | | | flow |
| Setup and hold slack of the logic, slow corner | at least 0 ns | 0.59 and 0.24 ns | | | flow |
| Setup and hold slack of the logic, fast corner | at least 0 ns | 0.93 and 0.07 ns | | | flow |
| Model against transistors (model_agreement) | at most 1 %FS | not built | | | |
| Integrated output noise, an estimate from .noise with sampled kT/C (stretch) | at most 1000 uVrms | 786 uVrms | 674 uVrms | 896 uVrms | noise |
| SFDR at fs/8 on the model (stretch) | at least 40 dB | not built | | | |

The figures come from one `signoff run signoff/baytap.toml` of this circuit (through `make check` in a clean clone), whose run folders are build/signoff/baytap/spec/BENCH/CORNER. It ended SIGNOFF OPEN, with tap_error, spur_cal and model_agreement open in signoff/pending. The logic's figures come from its RTL benches in Icarus and the flow's figures from the routed logic (the flow's own nominal parasitics), not from the analog schematic. idle_current counts the transistor blocks only; the logic's leakage is not added yet. The tap error at ss_cold is unmet because the summers' output common mode takes several hundred nanoseconds to settle there (doc/design_failures.rst); the later code sets of the same run agree with each other.

Each bench runs on one thread. These are the run times at tt in that signoff run, with eight runs sharing the machine's eight cores, so they are close to CPU time.

| Bench | Simulated time | Run time at tt |
|---|---|---|
| taps_full (each half) | 1.74 us of the whole circuit | 41 min |
| taps | 1.14 us of the whole circuit | 29 min |
| spur (each sample) | 1.0 us of the whole circuit and the logic | 30 min |
| wake | 1.1 us of the whole circuit and the logic | 26 min |
| idle | 0.1 us of the whole circuit, at ff_hot | 2.8 min |
| settle | summer and four tap units | 1.3 min |
| loop, noise, startup | block AC, noise and start-up runs | 9 s, 3 s, 10 s |
| logic | Icarus bench and reset test | 2 s |
| flow | synthesis to routing of cal_sar, one thread | about 5 min |

The whole circuit runs at about 24 to 30 CPU minutes per simulated microsecond at tt (taps_full 23.7, taps 25.8, spur with the co-simulated logic 29.7), twice the plan's budget of 15.

Rows of the specification that are not met, and parts that are not built, are listed in signoff/pending, which `signoff run` prints.

## Using it

Two commands set everything up and run on a fresh machine with the chip tools installed:

    make sim      # build the netlists, then the whole equalizer's impulse response (CORNER=tt|ss|ff TEMP=.. VDD=.. C0..C3=codes)
    make check    # build everything from source, run the tests, then signoff run on each configuration in signoff/

`make cal` runs the wake-up with the calibration logic: power-down released, bias settled, search done, trims and DONE printed. `make cosim` builds the co-simulation library of the logic once.

The project needs `signoff`, the sign-off command installed on the machine. `make check` ends with its verdict. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the state of this first circuit.

## Ports

| Port | Dir | Description |
|---|---|---|
| INP, INN | in | Differential input, common mode 0.85 V (0.80 to 0.90), 400 mVpp differential full scale |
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
| scripts/ | the tap-bench schedule and stimulus generator, weight extraction, fs/2 spur |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review, design failures |
| tests/ | pytest tests of the measurement scripts |

tb/taps_full_stim.inc and tb/taps_stim.inc are generated by scripts/stimulus.py, and a test checks that they are current.
