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

Every analog figure below was simulated in ngspice with the kit's models. The summing core (ota and cmfb) is drawn, and every bench simulates its extraction (capacitance only). The other blocks are schematics with estimated wire loads, so signoff labels the figures "schematic". The model is not built. Each figure comes from the `signoff run signoff/baytap.toml` of `.ci/run` in a clean clone of commit 9301c76, and the run named beside it is a bench of signoff/baytap.toml, whose run folders are build/signoff/baytap/spec/BENCH/CORNER. A single run can be repeated with `signoff sim signoff/baytap.toml BENCH --corner CORNER`. That run ended SIGNOFF OPEN, and every row that failed is listed in signoff/pending.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Run | Source |
|---|---|---|---|---|---|---|
| Tap weight error, all 31 codes of every tap (tap_error_typ) | at most 3 %FS | 0.60 %FS | | | taps_full, code_half 0 and 1 | schematic, core extracted |
| Tap weight error, corner code set (tap_error) | at most 3 %FS | 0.80 %FS | 0.57 %FS | 1.69 %FS | taps | schematic, core extracted |
| Common full-scale tap gain (reported) | | 0.413 V/V | 0.424 V/V | 0.380 V/V | taps | schematic, core extracted |
| Settling error at the end of the amplify phase (settle_error) | at most 1 % | 0.16 % | 0.55 % | 0.17 % | settle | schematic, core extracted |
| Output common mode from VOCM, end of amplify 200 ns after EN (reported) | | -1.9 mV | -0.5 mV | 16.0 mV | settle | schematic, core extracted |
| fs/2 spur after calibration, worst of the mismatch samples (spur_cal) | at most -38 dBc | -44.2 dBc | -51.1 dBc | -47.5 dBc | spur | schematic, core extracted |
| fs/2 tone before calibration, worst of the samples (reported) | | -31.4 dBc | -32.6 dBc | -30.5 dBc | spur | schematic, core extracted |
| Enable to a calibrated and settled output (wake_time) | at most 1000 ns | 570.5 ns | 640.6 ns | 530.5 ns | wake | schematic, core extracted |
| Supply current in power-down, CLK, PP and PTR running, with the logic's leakage bound (idle_current) | at most 10 uA | | | 7.04 uA (3.24 uA of transistors, 3.8 uA logic estimate) | idle | schematic, core extracted; logic estimated |
| Power at 200 MS/s (power) | at most 15 mW | 6.23 mW | | | taps | schematic, core extracted |
| Differential loop phase margin (loop_margin) | at least 60 deg | 90.2 deg | 92.4 deg | 99.0 deg | loop | schematic, core extracted |
| Common-mode loop phase margin (cmfb_margin) | at least 45 deg | 92.8 deg | 88.1 deg | 108.0 deg | loop | schematic, core extracted |
| Bias start-up to 1 % of its current (bias_startup) | at most 300 ns | 79.9 ns | 94.9 ns | 69.9 ns | startup | schematic, core extracted |
| Logic bench failures (logic_bench) | 0 | 0 | | | logic | RTL |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic | RTL |
| Routed logic DRC and antenna violations (flow_violations) | 0 | 0 | | | flow | routed logic |
| Setup and hold slack of the logic, slow corner | at least 0 ns | 0.59 and 0.25 ns | | | flow | routed logic |
| Setup and hold slack of the logic, fast corner | at least 0 ns | 0.93 and 0.08 ns | | | flow | routed logic |
| Model against transistors (model_agreement) | at most 1 %FS | not built | | | | |
| Integrated output noise, an estimate from .noise with sampled kT/C (stretch) | at most 1000 uVrms | 755 uVrms | 649 uVrms | 853 uVrms | noise | schematic, core extracted |
| SFDR at fs/8 on the model (stretch) | at least 40 dB | not built | | | | |

The project's own rows hold the plan's block targets and every failure count that a bench prints. Their figures at the three corners are in build/signoff/baytap/spec/table.md of a run, and those not met are in signoff/pending with their figures: the comparator's noise at ff_hot, and phasegen's fall window and TOP lead measured from the STROBE edge. Every reference is within 0.58 % of its final value at BIASOK's rise at every corner (row biasok_references, startup). The trim array spans +-108.4 mV at ss_cold, +-118.1 mV at tt and +-120.1 mV at ff_hot, with a largest step of 3.89 mV at ff_hot and DNL below 0.012 LSB over codes 24 to 40 (trim). The logic takes about 93 cycles from BIASOK to DONE (cosim_check). doc/crossings.md holds the block benches at the six crossings of the ranges (`make crossings`, schematic), and doc/datasheet.md the block figures.

## The drawn summing core

![Layout of ota and cmfb](doc/sumcore_layout.png)

layout/draw.tcl draws ota and cmfb in Magic with the kit's device generators. The OTA's input pair is a common-centroid ABBA over BAAB array with dummies, the mirrors are interdigitated rows with dummies at their ends, the source and control devices sit symmetric about the cell's axis, NMOS sits in a p-tap ring and every PMOS well in an n-tap ring. The CMFB's four MIM arrays are mirrored columns with their transmission gates below. `make layout` draws both cells, plots them (layout/plot.py writes doc/sumcore_layout.png), runs `signoff run signoff/sumcore.toml` and prints the settle figure of the extracted core. In the same `.ci/run`:

| Cell | Area | DRC | LVS | Extracted wiring |
|---|---|---|---|---|
| ota | 1798.8 um2 | no error | match | 289 fF |
| cmfb | 1409.5 um2 | no error | match | 121 fF |

settle on the extracted core gives 0.163 % at tt, 0.555 % at ss_cold and 0.174 % at ff_hot (signoff/sumcore.toml, at most 1 %). signoff holds that row on the schematic, and lists it as open, while the bench's neighbours (bias, inbuf, tapdac, shunit, trimdac, phasegen) have no layout, so signoff/sumcore.toml ends SIGNOFF OPEN. The planted fault tests/faults/ota_stray_via.patch shorts OUTP to its cascode source with a stray via, and lvs catches it.

## CPU time

Each ngspice run is one thread. The whole of `.ci/run` took 556 CPU-minutes of user time and 82 minutes on 8 cores, against an aim of 200 CPU-minutes, so it does not fit a 2-core machine's 120 minutes, and signoff/pending lists it. The CPU time of each run was read from the process table every 5 s while that `.ci/run` ran, so the per-run figures are approximate. Decks that did not change since the run before (comparator, phasegen, loop) took 20 to 40 % more CPU time in this run, so the machine's load moves these figures by that much. A second `.ci/run` of the same circuit, in a clean clone of dc4d1f1, took 507 CPU-minutes and 73 minutes and gave the same figures. A whole-circuit run takes about 22 CPU-minutes per simulated microsecond when it runs alone (the wake deck at tt, cut to 160 ns), and more beside seven others.

| Configuration | Bench | Runs in CI | CPU-minutes a run | Sum |
|---|---|---|---|---|
| baytap | spur | 9 | 19.7 to 25.7 | 197.4 |
| baytap | wake | 3 | 20.4 to 26.2 | 69.7 |
| baytap | startup | 3 | 19.4 to 19.7 | 58.6 |
| baytap | taps_full | 2 | 27.7 to 27.8 | 55.5 |
| baytap | taps | 3 | 17.6 to 18.1 | 53.8 |
| baytap | trim | 3 | 9.6 to 10.1 | 29.3 |
| baytap | settle | 3 | 5.6 to 5.8 | 17.0 |
| sumcore | settle | 3 | 5.2 to 5.3 | 15.7 |
| baytap | cosim_check | 3 | 3.8 to 5.9 | 15.5 |
| baytap | idle | 1 | 12.7 | 12.7 |
| baytap | comparator | 3 | 3.9 to 4.0 | 11.8 |
| baytap | phasegen | 3 | 1.7 to 2.0 | 5.5 |
| baytap | loop | 3 | 1.4 to 1.5 | 4.4 |
| baytap | inbuf | 3 | 0.4 to 0.5 | 1.2 |
| baytap | noise | 3 | 0.2 | 0.7 |
| both | flow, logic, DRC, LVS, extraction, pytest and other tools | | | 2.5 |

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
