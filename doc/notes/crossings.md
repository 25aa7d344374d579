# Crossings of the ranges

The three sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. `make crossings` runs the shortest bench of each block at the four combinations that they leave out, from benches/crossings.toml, which lies outside signoff/ so that CI does not run it.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_high_supply | ss | 1.98 V | -20 C | high |
| ff_low_supply | ff | 1.62 V | 85 C | low |
| ss_fast_passives | ss | 1.62 V | -20 C | low |
| ff_slow_passives | ff | 1.98 V | 85 C | high |

## Results

The figures below are from `make crossings` at commit ef6b8d8, with the drawn core extracted and bias and ref_filter as schematics. Every case met its limit.

| Crossing | vout at 0 mA | vout at 5 mA | Phase margin, 0 mA, 50 pF | bias_start t_on |
|---|---|---|---|---|
| ss_high_supply | 1.3454 V | 1.3451 V | 52.8 deg | 13.9 us |
| ff_low_supply | 1.3472 V | 1.3453 V | 53.2 deg | 10.8 us |
| ss_fast_passives | 1.3452 V | 1.3449 V | 50.0 deg | 11.9 us |
| ff_slow_passives | 1.3498 V | 1.3447 V | 60.0 deg | 13.2 us |

The limits are those of the specification: vout from 1.32 V to 1.38 V, at least 45 deg, and at most 20 us. The lowest margin is at ss with low passives, where the smaller C_C and C_M and the lower R_M move the compensation zero up, and it stays 5 deg above the limit. The slowest bias start is at ss with the high supply, where the larger filter capacitors take longest to charge.
