# Review runs

These runs are too long for CI and are made by the make targets named below. Every figure comes
from the schematic of the leaves with the extracted core in the VCO benches, except the block
benches mirror_loop, mirror_step and linear_range, which simulate the schematic of the mirror and
the OTA. They ran on the design of the commits before the last two changes to the mirror loop
(Cc 0.3 pF with a 20 kohm zero, Rz 17 kohm, now 0.4 pF with 10 kohm and Rz 21 kohm). Neither
change touches the bias, tune, power or the clamp, and the CI run in the README covers the rows on
the final design. Runs that did not finish are listed as not run.

## Corner crossings (`make crossings`)

| Bench | ss, 1.98 V, 0 C | ff, 1.62 V, 70 C | ss, 1.62 V, 0 C, R and C low | ff, 1.98 V, 70 C, R and C high |
|---|---|---|---|---|
| mirror_loop, least and greatest current, deg | 50.1 and 57.1 | 80.0 and 60.7 | 50.7 and 54.7 | 77.1 and 59.4 |
| bias_startup, settle_us | 6.5 | 8.4 | 12.7 | 3.3 |
| tune_clamp, step mV and K times 3000 | -282.4, 0.75 | -345.2, 0.85 | -282.0, 0.78 | -346.2, 0.80 |
| power_down, nA | 1.74 | 1.93 | 1.14 | 3.97 |
| tune_high, MHz and mV | 1.504, 191 | 1.371, 190 | 1.785, 326 | 1.175, 142 |
| thd_100k, dBc and mV | -42.0, 221 | -42.6, 220 | -42.8, 214 | not run |

The mirror loop missed 55 degrees at both ss_cold crossings with 0.3 pF of compensation, and 52.7
degrees at ss_cold itself. The compensation was widened to 0.4 pF with a 10 kohm zero, which gives
58.9 degrees at ss_cold (`signoff sim signoff/cauvo.toml mirror_loop --corner ss_cold`). The
crossings were not run again on it, so they stay an open case.

## Headroom (`make headroom`)

The least Vds of any device in the mirror output stacks over 4 UT + 20 mV, at the negative peak
of the transient, with the swing of out_i.

| Corner | Top of the range | Low end |
|---|---|---|
| ss_cold | +1.4 mV at 130 mV | +12.9 mV at 136 mV |
| ff_hot | -112.8 mV at 268 mV | -73.8 mV at 210 mV |

At ff_hot the stack is short of its room. THD stays met there (below), and the case is open.

## Distortion under mismatch (`make thd-mismatch`)

thd_100k over eight fixed-seed mismatch samples at tt: -43.97 to -38.42 dBc on out_i (sigma
1.8 dB), amplitude 168 to 239 mV. The worst sample meets the -35 dBc limit, so gmp keeps its
reference on vcm.

## Review (`make review`)

Only part of it ran before the last changes and was stopped there.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| oscillation, amplitude mV and quadrature error deg | 220, 1.02 | 174, 0.88 | not run |
| linear_range, change % (ranges 258 to 282 mV at tt) | 9.3 | not run | not run |
| mirror_step at Iss/20, overshoot % and settling ns | 2.1, 104 | not run | not run |
| loop_balance, net conductance of node I, % of gm | -6.2 to -8.2 | not run | not run |
| wakeup_1m | not run | not run | not run |

## Mismatch at the ends of the range

Run with `signoff sim signoff/cauvo.toml tune_low --corner ss_cold --samples 8` and the same for
tune_high, on the design with 0.3 pF of mirror compensation: tune_low sustained in all eight
samples at 342 to 448 Hz and tune_high in all eight at 1.127 to 1.312 MHz. With six gmp tail
units, one sample died and one still decayed at each end.
