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

Every analog figure below was simulated in ngspice with the kit's models. The summing core (ota and cmfb) is drawn, and every bench simulates the project's own extraction of it: Magic's capacitance-only netlist with the parallel fingers of each device merged into one device (layout/merge.py). The other blocks are schematics with estimated wire loads, so signoff labels the figures "schematic". The model's figures come from the Python model fitted at each corner by the model bench. Each figure comes from the `signoff run signoff/baytap.toml` of `.ci/run` in a clean clone of commit eb9dc58, run with the stock ngspice, and the run named beside it is a bench of signoff/baytap.toml, whose run folders are build/signoff/baytap/spec/BENCH/CORNER. A single run can be repeated with `signoff sim signoff/baytap.toml BENCH --corner CORNER`. That run ended SIGNOFF OPEN with 43 of 47 rows met, and every row that failed is listed in signoff/pending.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Run | Source |
|---|---|---|---|---|---|---|
| Tap weight error, all 31 codes of every tap (tap_error_typ) | at most 3 %FS | 0.61 %FS | | | taps_full, code_half 0 and 1 | schematic, core extracted and merged |
| Tap weight error, corner code set (tap_error) | at most 3 %FS | 0.82 %FS | 0.64 %FS | 1.84 %FS | taps | schematic, core extracted and merged |
| Common full-scale tap gain (reported) | | 0.412 V/V | 0.425 V/V | 0.378 V/V | taps | schematic, core extracted and merged |
| Settling error at the end of the amplify phase (settle_error) | at most 1 % | 0.26 % | 0.76 % | 0.19 % | settle | schematic, core extracted and merged |
| Output common mode from VOCM, end of amplify 200 ns after EN (reported) | | -4.7 mV | 2.1 mV | 13.6 mV | settle | schematic, core extracted and merged |
| fs/2 spur after calibration, worst of the mismatch samples (spur_cal) | at most -38 dBc | -48.7 dBc | -42.7 dBc | -44.4 dBc | spur | schematic, core extracted and merged |
| fs/2 tone before calibration, worst of the samples (reported) | | -16.4 dBc | -22.0 dBc | -14.2 dBc | spur | schematic, core extracted and merged |
| Enable to a calibrated and settled output, worst of the mismatch samples (wake_time) | at most 1000 ns | 390.5 ns | 410.6 ns | 380.5 ns | spur | schematic, core extracted and merged |
| Supply current in power-down, CLK, PP and PTR running, with the logic's leakage bound (idle_current) | at most 10 uA | | | 5.92 uA (3.31 uA of transistors, 2.61 uA logic bound) | idle | schematic, core extracted and merged; logic from the routed block's power report, a bound |
| Power at 200 MS/s (power) | at most 15 mW | 6.96 mW (0.67 mW of it logic) | | | taps | schematic, core extracted and merged; logic from the routed block's power report |
| Differential loop phase margin (loop_margin) | at least 60 deg | 90.3 deg | 92.3 deg | 99.1 deg | loop | schematic, core extracted and merged |
| Common-mode loop phase margin (cmfb_margin) | at least 45 deg | 93.0 deg | 88.5 deg | 107.9 deg | loop | schematic, core extracted and merged |
| Bias start-up to 1 % of its current (bias_startup) | at most 300 ns | 34.9 ns | 44.9 ns | 29.9 ns | startup | schematic, core extracted and merged |
| Logic bench failures (logic_bench) | 0 | 0 | | | logic | RTL |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | logic | RTL |
| Routed logic DRC and antenna violations (flow_violations) | 0 | 0 | | | flow | routed logic |
| Setup and hold slack of the logic, slow corner | at least 0 ns | 0.32 and 0.25 ns | | | flow | routed logic |
| Setup and hold slack of the logic, fast corner | at least 0 ns | 0.54 and 0.08 ns | | | flow | routed logic |
| Model against transistors, tap vector of 15 -8 4 -2 (model_agreement) | at most 1 %FS | 0.27 %FS | 0.65 %FS | 0.27 %FS | model | model against schematic, core extracted and merged |
| Integrated output noise, an estimate from .noise with sampled kT/C (stretch) | at most 1000 uVrms | 747 uVrms | 642 uVrms | 845 uVrms | noise | schematic, core extracted and merged |
| SFDR at fs/8 on the model, one fixed-seed draw calibrated (stretch) | at least 40 dB | 49.5 dB | 48.5 dB | 46.7 dB | model | model |

Every bench loads each output pair with the ADC's switch as the Ports section below gives it, closing 0.85 ns after the rising CLK edge that starts its OTA's period.

## The model

model/baytap_model.py is the error-and-noise model. A tap's weight is s a1 h_r sum_b m_b u_b, with s the code's sign, a1 the followers' gain, h_r the factor of tap position r, m_b the code's magnitude bits and u_b each bit's gain through its tap unit and the summer. u_b is n_b Cu/Cf times the summer's closed-loop gain, which carries its finite loop gain and incomplete settling. Each output adds the bus residue rho of the one before and its OTA's offset. The followers add a cubic term, every capacitor instance gets the kit's MIM mismatch, and the offset trim moves the output by G (VTRH - VTRL) sum_i C_i (2 t_i - 1)/Cf. The calibration search runs cycle by cycle as rtl/cal_sar.sv does, with the summer's output noise (.noise of the amplify phase, plus the kT/C of the read units and the reset node) and the comparator's noise on every strobe.

The model bench (`model`, one command in signoff/baytap.toml) fits these parameters at each corner from its own block runs: the followers' staircase (a1, a3), the kit's tap unit, trim unit and Cf, the trim arrays' charge on the bias cell's levels, the summer's .noise, the comparator bench, and a path run with one bit on each tap (8 4 2 1, then 4 2 1 8) through the delay line and both summers, which gives u_b, h_r, rho and the offsets at mid-code. Its whole-circuit run is one impulse pair of the zero-forcing set 15 -8 4 -2, and model_agreement is the largest difference of the model's tap vector from that pair in % of the model's full-scale tap. No figure is typed in from a whole-circuit run. The OTA offset spread before calibration is the plan's 17 mV rms, since no mismatch run of the summer is built (model_offset_spread in signoff/pending). In the CI run the bits' gains put the model's full-scale tap at 0.4123, 0.4267 and 0.3765 V/V at tt, ss_cold and ff_hot, its largest tap error over every code at 0.03, 0.51 and 0.05 %FS (row model_tap_error), and its trim step at 3.80, 3.40 and 3.86 mV.

`make yield` calibrated the fitted model of each corner (fits of that CI run) over 10,000 fixed-seed draws. The fs/2 spur after calibration met -38 dBc on 99.82 % of the draws at tt (median -50.0 dBc, worst -36.3), 99.96 % at ss_cold (median -51.2, worst -37.2) and 99.60 % at ff_hot (median -49.6, worst -35.2), and every final code lay inside the trim range. That is below 99.9 % at tt and ff_hot, because the summer's own output noise at each strobe, five times the comparator's, moves decisions near the threshold by a step. The plan's fallback, a finer trim segment, is not built, and signoff/pending lists it.

The spur bench runs the whole circuit with its calibration logic from EN on each of the three fixed-seed mismatch samples at each corner, and gives both the calibrated tone and the wake time from that one run. Its input is a sine at fs/5 with codes +15 +15 -15 -15; each OTA sees every phase of it once in 10 outputs, and the wake rule compares two such patterns after DONE. The wake time is the later of DONE and the last exit of any ADC-held output, per output and per phase of the input, from a band of 1 %FS around its final value, and the run fails unless the last two patterns agree within 1 mV (they agreed within 0.04 mV). On every sample the output had settled 8 ns before DONE, so the wake time is DONE: 390.5 ns at tt, 400.6 to 410.6 ns at ss_cold and 370.5 to 380.5 ns at ff_hot. The calibrated tone is -48.7 to -68.7 dBc at tt, -42.7 to -48.8 dBc at ss_cold and -44.4 to -51.4 dBc at ff_hot. The output swing is 378 to 391 mVpp at tt and ss_cold and 343 to 356 mVpp at ff_hot, from one input amplitude at every corner, against the specification's 400 mVpp (spur_swing in signoff/pending). spur also prints each OTA's output common mode at its first decision against its last (cm_error_mv): 0.83, 0.95 and 0.72 mV at worst at tt, ss_cold and ff_hot.

The project's own rows hold the plan's block targets and every failure count that a bench prints. Their figures at the three corners are in build/signoff/baytap/spec/table.md of a run, and those not met are in signoff/pending with their figures: the comparator's noise, phasegen's fall window and TOP lead measured from the STROBE edge, and AMP's fall before the comparator's hold. The wake takes at most 410.6 ns (row wake_budget, at most 450 ns). BIASOK rises 63.5 to 96.8 ns after EN (biasok_delay), and every reference is within 0.37 % of its final value at its rise at every corner (row biasok_references, startup). AMP rises at most 0.81 ns after CLK, at ss_cold (phasegen_amp_rise_last). The trim array spans +-108.1 mV at ss_cold, +-117.8 mV at tt and +-119.7 mV at ff_hot, with a largest step of 3.88 mV at ff_hot and DNL below 0.019 LSB over codes 24 to 40 (trim). The logic takes 61.8 to 63.4 cycles from BIASOK to DONE (cosim_check, row cosim_wake_cycles). doc/crossings.md holds the block benches at the six crossings of the ranges (`make crossings`, schematic, from a run of commit d0a5d42 that was not repeated for this design). doc/datasheet.md, which `make datasheet` writes from the same run, gives every figure with its limit, min, typ, max, source and run, the model's yield, the ports with their levels and the plots.

## The drawn summing core

![Layout of ota and cmfb](doc/sumcore_layout.png)

layout/draw.tcl draws ota and cmfb in Magic with the kit's device generators. The OTA's input pair is a common-centroid ABBA over BAAB array with dummies, the mirrors are interdigitated rows with dummies at their ends, the source and control devices sit symmetric about the cell's axis, NMOS sits in a p-tap ring and every PMOS well in an n-tap ring. The CMFB's four MIM arrays are mirrored columns with their transmission gates below. `make layout` draws both cells, merges their fingers, plots them (layout/plot.py writes doc/sumcore_layout.png), runs `signoff run signoff/sumcore.toml` and prints the settle figure of the extracted core.

Magic extracts every finger as a device of its own. layout/merge.py turns its netlist (`signoff extract layout/fingers.toml`) into one device for each group of parallel fingers, with m set to the finger count and each node's junction areas and perimeters kept on that node. It keeps every wiring capacitor, writes the CMFB's identical MIM units as one line each with m, and drops the 16 dummies whose four terminals share one net. Both configurations name its output with `extracted`, so signoff matches it against the schematic and checks that it holds Magic's capacitance, and every bench simulates it. The kit's mismatch model divides each device's threshold and mobility spread by the square root of m w l, so a merged group keeps the spread of its fingers' average.

signoff/sumcore.toml lists only ota and cmfb, and tb/settle.sp includes the schematics of its neighbours itself, so the settle row is judged on the extraction. In the same `.ci/run` it ended SIGNOFF PASS:

| Cell | Area | DRC | LVS | Extracted wiring | Devices, finger by finger | Devices, merged |
|---|---|---|---|---|---|---|
| ota | 1798.8 um2 | no error | match | 289 fF | 208 MOS | 25 MOS |
| cmfb | 1955.5 um2 | no error | match | 169 fF | 58 MOS, 88 MIM | 22 MOS, 4 MIM lines |

settle on the merged extraction gives 0.264 % at tt, 0.758 % at ss_cold and 0.185 % at ff_hot (at most 1 %). The planted fault tests/faults/ota_stray_via.patch shorts OUTP to its cascode source with a stray via, and lvs catches it.

## CPU time

Each ngspice run is one thread. The `.ci/run` behind the results table ran in a clean clone of eb9dc58 with ../shared beside it, an empty HOME and FARM_NGSPICE=0. It exited 0 after 264.6 CPU-minutes of user time, 260.3 of them in ngspice, and 40.0 minutes on 8 cores, against the aim of 200 CPU-minutes that keeps a 2-core machine inside CI's 120 minutes, so ci_budget stays in signoff/pending. The CPU time of each ngspice run was read from /proc every 2 s while CI ran, so each figure may be up to 2 s short.

| Configuration | Bench | Runs in CI | CPU-minutes a run | Sum |
|---|---|---|---|---|
| baytap | spur | 9 | 5.8 to 7.3 | 58.9 |
| baytap | model (its six ngspice block runs at each corner) | 18 | 0.1 to 4.5 | 34.7 |
| baytap | model, again in the planted fault tap_unit_multiple | 18 | 0.1 to 4.6 | 35.4 |
| baytap | startup | 3 | 10.5 to 10.8 | 32.0 |
| baytap | taps_full | 2 | 10.8 to 10.9 | 21.7 |
| baytap | taps | 3 | 6.9 to 7.1 | 21.0 |
| baytap | comparator | 3 | 4.3 to 5.2 | 14.3 |
| baytap | trim | 3 | 4.1 to 4.5 | 12.9 |
| baytap | settle | 3 | 2.1 to 2.4 | 6.7 |
| sumcore | settle | 3 | 1.9 | 5.7 |
| baytap | idle | 1 | 5.6 | 5.6 |
| baytap | cosim_check | 3 | 1.0 to 1.3 | 3.4 |
| baytap | loop | 3 | 0.6 to 1.8 | 3.2 |
| baytap | phasegen | 3 | 0.9 to 1.2 | 3.0 |
| baytap | inbuf, noise, and inbuf in the planted fault follower_finger_width | 9 | 0.1 to 0.3 | 1.9 |
| both | flow, logic, DRC, LVS, extraction, netlisting, pytest and other tools | | | 4.3 |

The model bench and its planted fault add about 70 CPU-minutes, since the fault runs the whole bench again at every corner. The `.ci/run` of 1284f24, in an earlier session on a machine not compared with this one, took 375.0 CPU-minutes and 57.2 minutes. Its benches differ from these in the ADC switch's closing time alone, and no per-bench table was made of it, so the cause of the difference was not measured.

## Using it

Two commands set everything up and run on a fresh machine with the chip tools installed:

    make sim      # build the netlists, then the whole equalizer's impulse response (CORNER=tt|ss|ff TEMP=.. VDD=.. C0..C3=codes)
    make check    # build everything from source, run the tests, then signoff run on each configuration in signoff/

`make sim` takes the corner's supply and temperature unless you give them, prints its progress and conditions, and lists each tap's code, measured weight, ideal weight from the common gain and error in %FS. `make cal` runs the wake-up with the calibration logic and prints the search decision by decision, the final trims, DONE and the ready time. `make crossings` runs the block benches at the crossings of the ranges, outside CI. `make cosim` builds the co-simulation library of the logic once. `make sim` and `make cal` simulate the schematics of every block, the summing core's included, without its extracted wiring.

`make model CORNER=tt|ss|ff` runs the model bench at the sign-off corner tt, ss_cold or ff_hot (`signoff sim signoff/baytap.toml model`), which simulates the block runs, fits the model, compares it with one impulse pair of the whole circuit and prints the fitted parameters with the block run behind each. `make yield` calibrates the fitted model of each corner over 10,000 fixed-seed mismatch draws, prints the fs/2 spur's distribution and the share of draws at -38 dBc or better, and writes build/model/yield.json; it runs `make model` first at a corner without a fit. `make datasheet` writes doc/datasheet.md from the last `signoff run` of both configurations, the model's yield and doc/crossings.md, after `make plots` has drawn the plots in doc/ from the same runs, `make cal` and the model. `make logic-supply` routes the logic and writes its supply currents to spice/logic_supply.sp.

`.ci/run` installs the Python packages of requirements.txt into a virtual environment under build/venv, which also sees the system's own packages, and then runs `make check`.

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

The link's ADC samples OUTA and OUTB on its own alternating switches. The ADC's switch must close no earlier than 0.85 ns after the rising CLK edge that starts its OTA's period, once that OTA has left reset (AMP rises at most 0.81 ns after that edge, at ss_cold, in the phasegen runs of the CI run behind the results table, row phasegen_amp_rise_last). A switch that closes earlier while holding its last sample leaves part of that sample in the OTA's next output. The benches load each output with 200 fF per side behind a 16 um kit switch that closes 0.85 ns after the period starts and opens 50 ps after it ends, and the equalizer's settling assumes a switch of about 0.5 kOhm or less.

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem schematics of the leaf cells: inbuf, tapdac, shunit, ota, cmfb, trimdac, comparator, phasegen, bias |
| spice/ | hand-written SPICE above the leaves: slot, summer, core (everything but the logic), baytap |
| rtl/ | cal_sar.sv and the wrapper that ngspice's d_cosim needs |
| tb/ | one ngspice deck per bench, and the logic's SystemVerilog benches |
| scripts/ | the tap-bench schedule and stimulus generator, weight extraction, spur, wake, start-up and trim measurements, the crossing runner |
| flow/ | the stock OpenROAD flow of the logic |
| layout/ | the Magic script that draws the summing core (ota, cmfb), the finger merge of its extraction with the configuration that asks for Magic's netlist, and the script that plots it |
| model/ | the error-and-noise model, its fit from the block runs, the model bench, the parameter report and the calibration yield |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures, crossings, plots |
| tests/ | pytest tests of the measurement scripts, the model, the logic power reports, the datasheet and the finger merge, their cases, and the planted faults |

tb/taps_full_stim.inc and tb/taps_stim.inc are generated by scripts/stimulus.py, and tests check them. spice/logic_supply.sp is generated by scripts/logic_power.py from the flow's power reports, and flow/run.sh fails while it disagrees with them. doc/datasheet.md is generated by scripts/datasheet.py and the plots in doc/ by scripts/plots.py. doc/crossings.md is generated by scripts/crossings.py, doc/sumcore_layout.png by layout/plot.py and doc/tap_weights.png by scripts/plot_taps.py.
