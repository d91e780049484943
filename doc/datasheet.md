# baytap datasheet

baytap is a 4-tap switched-capacitor feed-forward equalizer on IHP SG13G2 for 200 MS/s, 1.08 to 1.32 V and -40 to 85 C. This page collects the figures of the first transistor-level circuit. Every figure was simulated in ngspice from the schematics with the kit's models (no block is drawn or extracted yet, and the model is not built). The bench named beside each figure is a deck in tb/, run by `signoff sim signoff/baytap.toml BENCH --corner CORNER` or by `signoff run`. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow process and passives) and ff_hot (1.32 V, 85 C, fast process and passives).

The figures of the whole circuit are in the README's results table. The tap weights of every code at tt are plotted in tap_weights.png, made by scripts/plot_taps.py from the weight listings (post.log) of the taps_full runs of `signoff run`, both halves, schematic.

![Tap weights of every code at tt](tap_weights.png)

## Operation

A period starts on the rising edge of CLK. In period n, slot n mod 5 acquires the follower output on the bit lines that its tap codes select, one unit of each other slot is read into the OTA that PP selects, and the other OTA resets. A sample taken in period m appears in y[m+1] to y[m+4] through taps 0 to 3. OTA A's output is valid at the end of periods with PP high, OTA B's at the end of periods with PP low.

After EN rises, the bias starts, BIASOK rises, and the logic leaves reset through a two-flop synchronizer on the gated clock. CAL rises at once and the followers take VICM. After 40 cycles the logic searches OTA A's and then OTA B's trim code, MSB first, one decision every 4 cycles and a majority of three strobes for the last two bits. CAL falls after the second search and DONE rises 6 cycles later. The logic takes about 108 cycles from the release of reset to DONE (cosim_check at tt). DONE rises 651 ns after EN at tt, 721 ns at ss_cold and 610 ns at ff_hot (wake).

## Gain

A tap at code 15 has a gain of 15 Cu over Cf = 30 Cu, times the follower's gain. The measured full-scale tap gain is 0.422 V/V at tt (taps and taps_full, tt). One code step is one fifteenth of that.

## Block figures

| Block | Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| bias | start-up to 1 % of the final current, worse of EN release and supply ramp | 161 ns | 194 ns | 136 ns | startup |
| bias | BIASOK rise, worse case | 169 ns | 257 ns | 119 ns | startup |
| bias | NBIAS unit current | 10.0 uA | 6.7 uA | 14.3 uA | startup |
| bias | supply current | 159 uA | 126 uA | 200 uA | startup |
| ladder | VCMI | 0.200 V | 0.179 V | 0.220 V | startup |
| ladder | VCMS | 0.349 V | 0.314 V | 0.385 V | startup |
| ladder | VOCM | 0.449 V | 0.403 V | 0.495 V | startup |
| ladder | VTRH - VTRL | 124.8 mV | 112.0 mV | 137.5 mV | startup |
| inbuf | gain | 0.852 | 0.858 | 0.852 | inbuf |
| inbuf | output common mode at 0.85 V input | 0.349 V | 0.282 V | 0.412 V | inbuf |
| inbuf | current per follower | 252 uA | 153 uA | 379 uA | inbuf |
| phasegen | ending phases fall after the edge | 155 to 267 ps | 230 to 405 ps | 113 to 200 ps | phasegen |
| phasegen | non-overlap gap | 221 to 269 ps | 334 to 406 ps | 169 to 209 ps | phasegen |
| phasegen | current with EN low and CLK, PP, PTR running | 0.25 uA | 0.09 uA | 0.88 uA | phasegen |
| summer | settling error at the end of the 5 ns amplify phase | 0.19 % | 0.96 % | 0.18 % | settle |
| summer | differential loop phase margin | 90.9 deg | 96.7 deg | 90.4 deg | loop |
| summer | common-mode loop phase margin | 100.4 deg | 99.1 deg | 102.7 deg | loop |
| summer | integrated output noise, an estimate from .noise with sampled kT/C added | 786 uVrms | 674 uVrms | 896 uVrms | noise |
| comparator | decision time at 0.5 mV | 0.88 ns | 1.75 ns | 0.57 ns | comparator |
| comparator | input-referred noise, estimated from gm and integration time | 139 uV | 92 uV | 184 uV | comparator |

The trim array's span, measured in a scratch run that is not a bench yet, is +-98.9 mV at 1.08 V with an LSB of 3.14 mV, and its LSB is 3.70 mV at 1.32 V.

## Loads and interface

The ADC samples each output pair on its own switches. The benches load each output with 200 fF per side behind a 16 um kit NMOS switch that opens 50 ps after the period ends, and the summer's settling needs that switch to be about 0.5 kOhm or less at ss_cold. A code is applied when a sample is acquired, so a code change reaches every tap of the output within 5 periods. The input common mode is 0.80 to 0.90 V with 400 mVpp differential full scale.
