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

Every figure below was simulated in ngspice on the schematics (no block is drawn yet), with the kit's models. The run named beside each figure is a `signoff` bench (`signoff sim signoff/baytap.toml BENCH --corner CORNER`). The model, the flow of the logic and the extracted layout are not built yet, so no figure comes from them.

RESULTS_TABLE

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
