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

The figures below are from `make crossings` at commit a75818b, on the core redrawn for the continuous gate drive with the floor M_FL at 3 um and the bias lines that ride through a supply dip (the circuit and drawing of the signoff run at d2dda92), with the drawn core extracted and bias and ref_filter as schematics. All seven crossings were simulated, and every case met its limit.

| Crossing | vout at 0 mA | vout at 5 mA | Phase margin, 0 mA, 50 pF | bias_start t_on |
|---|---|---|---|---|
| ss_high_supply | 1.3533 V | 1.3529 V | 54.5 deg | 14.9 us |
| ff_low_supply | 1.3573 V | 1.3487 V | 52.4 deg | 9.6 us |
| ss_fast_passives | 1.3520 V | 1.3504 V | 51.4 deg | 11.2 us |
| ff_slow_passives | 1.3616 V | 1.3563 V | 53.6 deg | 13.1 us |
| ss_hot | 1.3552 V | 1.3498 V | 55.7 deg | 12.9 us |
| ss_hot_high_supply | 1.3562 V | 1.3549 V | 54.4 deg | 13.4 us |
| ff_cold_high_supply | 1.3541 V | 1.3535 V | 51.9 deg | 9.6 us |

The limits are those of the specification: vout from 1.32 V to 1.38 V, at least 45 deg, and at most 20 us.

| Limit | Worst case | Figure | Distance from the limit |
|---|---|---|---|
| vout at most 1.38 V | ff_slow_passives, 0 mA | 1.3616 V | 18.4 mV |
| vout at least 1.32 V | ff_low_supply, 5 mA | 1.3487 V | 28.7 mV |
| phase margin at least 45 deg | ss_fast_passives | 51.4 deg | 6.4 deg |
| t_on at most 20 us | ss_high_supply | 14.9 us | 5.1 us |

The lowest margin is again at ss with low passives, where the smaller C_C and C_M and the lower R_M move the compensation zero up. The low-threshold bias block starts 0.6 us to 4 us sooner than before.

| Crossing | Earlier drawing (e92b18a) | Redrawn core (89f3256) | This circuit (a75818b) |
|---|---|---|---|
| ss_high_supply | 62.3 deg | 55.6 deg | 54.5 deg |
| ff_low_supply | 68.8 deg | 55.7 deg | 52.4 deg |
| ss_fast_passives | 59.0 deg | 52.1 deg | 51.4 deg |
| ff_slow_passives | 77.8 deg | 61.7 deg | 53.6 deg |

The table gives the phase margin at 0 mA and 50 pF. The earlier run had the comparator gate drive, and the run at 89f3256 had the 1 um floor and the earlier bias block, so the circuit changed between the runs as well as the drawing.

Before the supply-side change (commit ef6b8d8) the same crossings gave vout from 1.3447 V to 1.3498 V, margins from 50.0 deg to 60.0 deg and bias starts from 10.8 us to 13.9 us.
