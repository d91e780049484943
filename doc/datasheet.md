# baytap datasheet

baytap is a 4-tap switched-capacitor feed-forward equalizer on IHP SG13G2 for 200 MS/s, 1.08 to 1.32 V and -40 to 85 C. This page collects the block figures of the circuit. Every figure was simulated in ngspice from the schematics with the kit's models (no block is drawn or extracted yet, and the model is not built). The bench named beside each figure is a deck in tb/, run by `signoff sim signoff/baytap.toml BENCH --corner CORNER` or by `signoff run`. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow process and passives) and ff_hot (1.32 V, 85 C, fast process and passives).

The figures of the whole circuit are in the README's results table. The tap weights of every code at tt are plotted in tap_weights.png, made by scripts/plot_taps.py from the weight listings (post.log) of the taps_full runs of `signoff run`, both halves, schematic.

![Tap weights of every code at tt](tap_weights.png)

## Operation

A period starts on the rising edge of CLK. In period n, slot n mod 5 acquires the follower output on the bit lines that its tap codes select, one unit of each other slot is read into the OTA that PP selects, and the other OTA resets. A sample taken in period m appears in y[m+1] to y[m+4] through taps 0 to 3. OTA A's output is valid at the end of periods with PP high, OTA B's at the end of periods with PP low.

After EN rises, the bias starts, BIASOK rises, and the logic leaves reset through a two-flop synchronizer on the gated clock. CAL rises at once and the followers take VICM. After 40 cycles the logic searches OTA A's and then OTA B's trim code, MSB first, one decision every 4 cycles and a majority of three strobes for the last two bits. CAL falls after the second search and DONE rises 6 cycles later. The logic takes about 109 cycles from BIASOK to DONE (cosim_check). @@WAKELINE@@

## Gain

A tap at code 15 has a gain of 15 Cu over Cf = 30 Cu, times the follower's gain. The measured full-scale tap gain is 0.413 V/V at tt, 0.424 V/V at ss_cold and 0.383 V/V at ff_hot (taps), where the OTA's loop gain is lowest. One code step is one fifteenth of that.

## Block figures

Every figure below comes from the same `signoff run` as the README's results table (schematic, estimated wire loads), with the bench named beside it.

| Block | Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
@@BLOCKROWS@@

## Loads and interface

The ADC samples each output pair on its own switches. The benches load each output with 200 fF per side behind a 16 um kit NMOS switch that opens 50 ps after the period ends, and the summer's settling needs that switch to be about 0.5 kOhm or less at ss_cold. A code is applied when a sample is acquired, so a code change reaches every tap of the output within 5 periods. The input common mode is 0.80 to 0.90 V with 400 mVpp differential full scale.
