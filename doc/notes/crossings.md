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

The figures below are from `make crossings` at commit 89f3256, on the core redrawn for the continuous gate drive (the drawing of commit f5160b9), with the drawn core extracted and bias and ref_filter as schematics. All seven crossings were simulated, and every case met its limit.

| Crossing | vout at 0 mA | vout at 5 mA | Phase margin, 0 mA, 50 pF | bias_start t_on |
|---|---|---|---|---|
| ss_high_supply | 1.3508 V | 1.3502 V | 55.6 deg | 17.8 us |
| ff_low_supply | 1.3545 V | 1.3485 V | 55.7 deg | 12.3 us |
| ss_fast_passives | 1.3499 V | 1.3486 V | 52.1 deg | 13.4 us |
| ff_slow_passives | 1.3598 V | 1.3533 V | 61.7 deg | 17.1 us |
| ss_hot | 1.3529 V | 1.3492 V | 56.7 deg | 15.4 us |
| ss_hot_high_supply | 1.3537 V | 1.3523 V | 56.3 deg | 16.2 us |
| ff_cold_high_supply | 1.3511 V | 1.3505 V | 53.6 deg | 13.0 us |

The limits are those of the specification: vout from 1.32 V to 1.38 V, at least 45 deg, and at most 20 us.

| Limit | Worst case | Figure | Distance from the limit |
|---|---|---|---|
| vout at most 1.38 V | ff_slow_passives, 0 mA | 1.3598 V | 20.2 mV |
| vout at least 1.32 V | ff_low_supply, 5 mA | 1.3485 V | 28.5 mV |
| phase margin at least 45 deg | ss_fast_passives | 52.1 deg | 7.1 deg |
| t_on at most 20 us | ss_high_supply | 17.8 us | 2.2 us |

The lowest margin is again at ss with low passives, where the smaller C_C and C_M and the lower R_M move the compensation zero up, and it is 6.9 deg lower than in the earlier run. The bias starts are within 0.05 us of that run.

| Crossing | Earlier drawing (e92b18a) | This drawing (89f3256) |
|---|---|---|
| ss_high_supply | 62.3 deg | 55.6 deg |
| ff_low_supply | 68.8 deg | 55.7 deg |
| ss_fast_passives | 59.0 deg | 52.1 deg |
| ff_slow_passives | 77.8 deg | 61.7 deg |

The table gives the phase margin at 0 mA and 50 pF. The earlier run had the comparator gate drive, so the circuit changed between the two runs as well as the drawing, and the fall of 6.9 deg to 16.1 deg is not the drawing's alone.

Before the supply-side change (commit ef6b8d8) the same crossings gave vout from 1.3447 V to 1.3498 V, margins from 50.0 deg to 60.0 deg and bias starts from 10.8 us to 13.9 us.
