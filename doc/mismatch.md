# Mismatch

Each bench below was run on fixed-seed mismatch samples of the kit's statistical models (`signoff sim
... --samples N`, seeds 1 to N), at one corner. The first table gives each printed figure's mean,
standard deviation and worst sample, the worst being the one nearest its limit or, without a limit,
farthest from the mean. The second sets the spread of VOUT against its 3% window. `make mismatch`
writes this page.

## Figures

| Bench | Corner | Figure | Samples | Mean | Std. dev. | Worst sample | Limit |
|---|---|---|---|---|---|---|---|
| vout | tt | vout_0ua_v | 30 | 3.311 | 0.0122 | 3.3355 (sample 25) | 3.201 to 3.399 |
| vout | tt | vout_100ua_v | 30 | 3.2989 | 0.0131 | 3.2693 (sample 2) | 3.201 to 3.399 |
| wake | slow_cold | vout_final_v | 10 | 3.2876 | 0.014 | 3.2622 (sample 2) |  |
| wake | slow_cold | t_wake_us | 10 | 1.4911 | 0.0864 | 1.5943 (sample 3) | at most 2 |
| wake | slow_cold | function_ok | 10 | 1 | 0 | 1 (sample 1) | at least 1 |

## Output window

VOUT must stay within 3.201 to 3.399 V.

| Bench | Corner | Figure | Mean (V) | Std. dev. (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Nearer edge (sigma) |
|---|---|---|---|---|---|---|---|
| vout | tt | vout_0ua_v | 3.3110 | 12.19 | 3.2745 | 3.3476 | 7.2 |
| vout | tt | vout_100ua_v | 3.2989 | 13.06 | 3.2597 | 3.3381 | 7.5 |
| wake | slow_cold | vout_final_v | 3.2876 | 13.96 | 3.2457 | 3.3295 | 6.2 |

## Commands

    signoff sim -j 5 signoff/hemp.toml vout --corner tt --samples 30 --out /tmp/hemp-mismatch-vout-tt
    signoff sim -j 5 signoff/hemp.toml wake --corner slow_cold --samples 10 --out /tmp/hemp-mismatch-wake-slow_cold
