# Block benches at the crossings

Written by hand in the form of the crossings page that scripts/crossings.py generates.

| Figure | Row | ss_cold | ff_hot_low_supply | ss_hot |
|---|---|---|---|---|
| settle.error_pct | settle_error | 0.5382 | 0.3722 | 0.07028 |
| trim.span_mv | trim_span | 108.4 | 90.85 (miss) | 99.89 (miss) |
| inbuf.gain |  | 0.8579 | 0.8382 | 0.8449 |
