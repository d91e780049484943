# baytap datasheet

baytap is a 4-tap switched-capacitor feed-forward equalizer on IHP SG13G2 for 200 MS/s, 1.08 to 1.32 V and -40 to 85 C. This page collects the block figures of the circuit. Every figure was simulated in ngspice with the kit's models. The summing core (ota and cmfb) is drawn, and every bench simulates its extraction (capacitance only, with the parallel fingers of each device merged). The other blocks are schematics with estimated wire loads, and the model is not built. The bench named beside each figure is a deck in tb/, run by `signoff sim signoff/baytap.toml BENCH --corner CORNER` or by `signoff run`. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow process and passives) and ff_hot (1.32 V, 85 C, fast process and passives).

The figures of the whole circuit are in the README's results table. The tap weights of every code at tt are plotted in tap_weights.png, made by scripts/plot_taps.py from the weight listings (post.log) of the taps_full runs of `signoff run`, both halves, schematics with the summing core extracted.

![Tap weights of every code at tt](tap_weights.png)

## Operation

A period starts on the rising edge of CLK. In period n, slot n mod 5 acquires the follower output on the bit lines that its tap codes select, one unit of each other slot is read into the OTA that PP selects, and the other OTA resets. A sample taken in period m appears in y[m+1] to y[m+4] through taps 0 to 3. OTA A's output is valid at the end of periods with PP high, OTA B's at the end of periods with PP low.

After EN rises, the bias starts, BIASOK rises, and the logic leaves reset through a two-flop synchronizer on the gated clock. CAL rises at once and the followers take VICM. After 24 cycles the logic searches OTA A's and then OTA B's trim code, MSB first, one decision every 4 cycles and a majority of three strobes for the last two bits. CAL falls after the second search and DONE rises 6 cycles later. The logic takes about 93 cycles from BIASOK to DONE (cosim_check). The output is calibrated and settled at most 575.5 ns after EN at tt, 665.6 ns at ss_cold and 535.5 ns at ff_hot over the three mismatch samples of each corner, in each case at DONE (spur).

## Gain

A tap at code 15 has a gain of 15 Cu over Cf = 30 Cu, times the follower's gain. The measured full-scale tap gain is 0.413 V/V at tt, 0.424 V/V at ss_cold and 0.380 V/V at ff_hot (taps), where the OTA's loop gain is lowest. One code step is one fifteenth of that.

## Block figures

Every figure below comes from the same `signoff run` as the README's results table (schematics with the summing core extracted), with the bench named beside it.

| Block | Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| bias | core current to 1 % after the start, worst case | 79.9 ns | 94.9 ns | 69.9 ns | startup |
| bias | BIASOK rise after EN | 103.2 ns | 177.8 ns | 65.5 ns | startup |
| bias | NBIAS unit current | 10.0 uA | 6.7 uA | 14.3 uA | startup |
| references | slowest reference to 1 % after the start | 74.9 ns | 104.9 ns | 54.9 ns | startup |
| references | largest error at BIASOK's rise, of the final value | 0.35 % | 0.12 % | 0.58 % | startup |
| references | VTRH - VTRL during the search (spur samples) | 121 to 129 mV | 109 to 115 mV | 132 to 142 mV | spur |
| references | VOCM during the search | 0.448 to 0.455 V | 0.403 to 0.408 V | 0.494 to 0.503 V | spur |
| inbuf | gain | 0.852 | 0.858 | 0.852 | inbuf |
| inbuf | output common mode at 0.85 V input, in operation and in calibration | 0.349 V | 0.282 V | 0.412 V | inbuf |
| inbuf | current per follower | 252 uA | 162 uA | 369 uA | inbuf |
| phasegen | ending phases fall after the STROBE edge | -53 to 59 ps | -99 to 75 ps | -38 to 49 ps | phasegen |
| phasegen | TOP lead over ACQ | 94 ps | 141 ps | 72 ps | phasegen |
| phasegen | STROBE after the CLK pin | 203 ps | 319 ps | 149 ps | phasegen |
| summer | settling error at the end of the 5 ns amplify phase | 0.16 % | 0.55 % | 0.17 % | settle |
| summer | output common mode from VOCM, 200 ns after EN | -1.9 mV | -0.5 mV | 15.8 mV | settle |
| summer | differential and common-mode phase margin | 90.2 and 92.8 deg | 92.4 and 88.1 deg | 99.1 and 108.0 deg | loop |
| summer | integrated output noise, an estimate from .noise with sampled kT/C added | 755 uVrms | 649 uVrms | 853 uVrms | noise |
| trim | span, LSB, largest step, DNL over codes 24 to 40 | 118.1, 3.81, 3.83 mV, 0.006 LSB | 108.4, 3.50, 3.51 mV, 0.012 LSB | 120.1, 3.87, 3.89 mV, 0.004 LSB | trim |
| comparator | decision time at 0.5 mV | 0.86 ns | 1.71 ns | 0.56 ns | comparator |
| comparator | input-referred noise, estimated from gm and integration time | 139 uV | 92 uV | 185 uV | comparator |
| idle | current in power-down by block, EN held low: summers, phasegen, inbuf, bias, others |  |  | 1.35, 0.71, 0.59, 0.33, 0.25 uA | idle |

## Loads and interface

The ADC samples each output pair on its own switches. The benches load each output with 200 fF per side behind a 16 um kit NMOS switch that opens 50 ps after the period ends, and the summer's settling needs that switch to be about 0.5 kOhm or less at ss_cold. A code is applied when a sample is acquired, so a code change reaches every tap of the output within 5 periods. The input common mode is 0.80 to 0.90 V with 400 mVpp differential full scale.
