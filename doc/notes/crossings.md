# Crossings of the ranges

The sign-off corner ss pairs slow transistors with cold, low supply and high passives, ff pairs fast transistors with hot, high supply and low passives, and ff_cold runs fast transistors cold at low supply. `make crossings` runs the shortest bench of each block at the seven combinations that they leave out, from benches/crossings.toml, which lies outside signoff/ so that CI does not run it. The last three cross the temperature with the process, and each keeps the passives of its process.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_high_supply | ss | 1.98 V | -20 C | high |
| ff_low_supply | ff | 1.62 V | 85 C | low |
| ss_fast_passives | ss | 1.62 V | -20 C | low |
| ff_slow_passives | ff | 1.98 V | 85 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_hot_high_supply | ss | 1.98 V | 85 C | high |
| ff_cold_high_supply | ff | 1.98 V | -20 C | low |

## Results

The figures below are from `make crossings` on the redrawn core with the gate drive and the supply feed-forward (the circuit and drawing of the signoff run at e92b18a), with the drawn core extracted and bias and ref_filter as schematics. Every case met its limit. The three temperature crossings were added after this run and have not been simulated. Only `signoff validate benches/crossings.toml` has been run on them.

| Crossing | vout at 0 mA | vout at 5 mA | Phase margin, 0 mA, 50 pF | bias_start t_on |
|---|---|---|---|---|
| ss_high_supply | 1.3520 V | 1.3510 V | 62.3 deg | 17.8 us |
| ff_low_supply | 1.3524 V | 1.3483 V | 68.8 deg | 12.3 us |
| ss_fast_passives | 1.3513 V | 1.3503 V | 59.0 deg | 13.4 us |
| ff_slow_passives | 1.3608 V | 1.3503 V | 77.8 deg | 17.1 us |

The limits are those of the specification: vout from 1.32 V to 1.38 V, at least 45 deg, and at most 20 us. The lowest margin is at ss with low passives, where the smaller C_C and C_M and the lower R_M move the compensation zero up, and it stays 14 deg above the limit. The slowest bias start is at ss with the high supply, 2.2 us inside the limit, where the hold timer now also waits for vbn to settle. The highest output is at ff with high passives and no load, 19 mV inside the limit.

Before the supply-side change (commit ef6b8d8) the same crossings gave vout from 1.3447 V to 1.3498 V, margins from 50.0 deg to 60.0 deg and bias starts from 10.8 us to 13.9 us.
