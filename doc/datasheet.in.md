# baytap datasheet

baytap is a 4-tap switched-capacitor feed-forward equalizer on IHP SG13G2 for the receive path of a wireline link. It samples a differential input at 200 MS/s and hands

    y[n] = g (c0 x[n-1] + c1 x[n-2] + c2 x[n-3] + c3 x[n-4])

to the link's ADC, with a 5-bit sign-magnitude code on each tap. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C and calibrates the offset of its two summing amplifiers at every release from power-down. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow process and passives) and ff_hot (1.32 V, 85 C, fast process and passives).

## Ports

| Port | Dir | Levels | Description |
|---|---|---|---|
| INP, INN | in | common mode 0.85 V (0.80 to 0.90 V), 400 mVpp differential full scale | Differential input, 100 kOhm differential load |
| OUTAP, OUTAN | out | common mode 0.45 V | OTA A output, valid at the end of each period with PP high |
| OUTBP, OUTBN | out | common mode 0.45 V | OTA B output, valid at the end of each period with PP low |
| CLK | in | 0 / VDD, 200 MHz | Clock, a rising edge starts a period |
| PP | in | 0 / VDD, CLK divided by 2 | Ping-pong phase, high selects OTA A |
| PTR[4:0] | in | 0 / VDD, one-hot | Rotation pointer, PTR[k] high while slot k acquires, advances on the rising edge of CLK |
| C0[4:0] .. C3[4:0] | in | 0 / VDD | Tap codes in sign-magnitude, bit 4 is the sign, static in operation |
| EN | in | 0 / VDD, asynchronous to CLK | High releases power-down and starts calibration |
| DONE | out | 0 / VDD | High once both OTAs are calibrated and the delay line has refilled |
| VDD, VSS | supply | 1.08 to 1.32 V | Supply |

## Operation

A period starts on the rising edge of CLK. In period n, slot n mod 5 acquires the follower output on the bit lines that its tap codes select, one unit of each other slot is read into the OTA that PP selects, and the other OTA resets with its outputs shorted. A sample taken in period m appears in y[m+1] to y[m+4] through taps 0 to 3, so the tap coefficients rotate with the slots and every stored charge is read once. OTA A's output is valid at the end of periods with PP high, OTA B's at the end of periods with PP low.

After EN rises, the bias starts, BIASOK rises once every reference has settled, and the logic leaves reset through a two-flop synchronizer on the gated clock. CAL rises at once and the followers take VICM, so the delay line fills with zero input. After 12 cycles, once the summers' output common mode has settled, the logic searches OTA A's and then OTA B's trim code, MSB first. The comparator decides on a copy of the searched OTA's output sampled at the strobe, COMP is taken on the falling edge of the gated clock, and the next trial code reaches the trim array in the same low phase, inside that OTA's reset period. A decision therefore takes 2 cycles, and the last two bits take the majority of three strobes. Two results are skipped as SEL moves to OTA B, while that OTA's output common mode recovers from the comparator's joining. CAL falls after the second search and DONE rises 6 cycles later, once the delay line holds only samples taken after CAL, 61 to 64 cycles after BIASOK. The trims reset to mid-code (32) at every release. EN must stay low for at least 10 ns to restart the wake. The codes null the offsets at the temperature and supply of the wake, so restart the wake after either has moved to keep the fs/2 spur within the specification's limit.

## Gain

A tap at code 15 has a gain of 15 Cu over Cf = 30 Cu, times the follower's gain, less what the OTA's finite loop gain takes, which is most at ff_hot where the loop gain is lowest. One code step is one fifteenth of the full-scale tap. The taps bench prints the measured full-scale gain at each corner, and every tap-weight row below is normalized to it.

## Figures

@RUNS@

Each row of both configurations in signoff/ is listed below with its limit, the least and greatest value over corners, mismatch samples and conditions, and the typical value. Typ is the value at tt, or the worst at tt where a row has several samples or conditions there. The source names what was simulated. The baytap benches run the schematics of every block with the summing core (ota and cmfb) taken from its extraction, which is Magic's capacitance-only netlist with the parallel fingers of each device merged. The benches that contain no summing core run schematics alone. sumcore's settle row is judged on the extracted core, with the neighbouring cells included as schematics by the deck itself. Rows of the Python model are marked model. A stretch row is printed and gates nothing.

@FIGURES@

@OPEN@

## Plots

@PLOTS@

## Calibration yield of the model

@YIELD@

## Crossings of the ranges

@CROSSINGS@

## Loads and interface

The ADC samples each output pair on its own switches. The ADC's switch must close no earlier than 0.85 ns after the rising CLK edge that starts its OTA's period, once that OTA has left reset; the row phasegen_amp_rise_last under Figures gives AMP's latest rise after that edge, which comes at ss_cold. A switch that closes earlier while holding its last sample leaves part of that sample in the OTA's next output. The benches load each output with 200 fF per side behind a 16 um kit NMOS switch that closes 0.85 ns after the period starts and opens 50 ps after the period ends, and the summer's settling assumes a switch of about 0.5 kOhm or less. A code is applied when a sample is acquired, so a code change reaches every tap of the output within 5 periods.
