# Crossings of the ranges

The sign-off corner ss pairs slow transistors with cold, low supply and high passives, ff pairs fast transistors with hot, high supply and low passives, and ff_cold runs fast transistors cold at low supply. `make crossings` runs the shortest bench of each block and the psrr bench at the nine combinations that they leave out, from benches/crossings.toml, which lies outside signoff/ so that CI does not run it. The fifth to seventh cross the temperature with the process, and each keeps the passives of its process. The last two pair fast transistors with high passives at low supply, and are also the corners of signoff/crossing.toml, which holds psrr_100k there in CI.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_high_supply | ss | 1.98 V | -20 C | high |
| ff_low_supply | ff | 1.62 V | 85 C | low |
| ss_fast_passives | ss | 1.62 V | -20 C | low |
| ff_slow_passives | ff | 1.98 V | 85 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_hot_high_supply | ss | 1.98 V | 85 C | high |
| ff_cold_high_supply | ff | 1.98 V | -20 C | low |
| ff_cold_slow_passives | ff | 1.62 V | -20 C | high |
| ff_low_supply_slow_passives | ff | 1.62 V | 85 C | high |

## Results

The figures below are from `make crossings` at commit e5e7c3f, with the floor M_FL's n-well on vin, the drawn core extracted and bias and ref_filter as schematics. All nine crossings were simulated, and every case met its limit. The psrr bench runs at 1.62 V and 5 mA, the supply of its row, so two crossings that differ only in supply give the same rejection.

| Crossing | vout at 0 mA | vout at 5 mA | Phase margin, 0 mA, 50 pF | bias_start t_on | psrr_100k |
|---|---|---|---|---|---|
| ss_high_supply | 1.3533 V | 1.3529 V | 54.5 deg | 14.9 us | 37.5 dB |
| ff_low_supply | 1.3573 V | 1.3519 V | 52.3 deg | 9.6 us | 25.8 dB |
| ss_fast_passives | 1.3520 V | 1.3511 V | 51.4 deg | 11.2 us | 40.6 dB |
| ff_slow_passives | 1.3616 V | 1.3563 V | 53.5 deg | 13.1 us | 22.9 dB |
| ss_hot | 1.3552 V | 1.3521 V | 55.7 deg | 12.9 us | 30.6 dB |
| ss_hot_high_supply | 1.3562 V | 1.3549 V | 54.4 deg | 13.4 us | 30.6 dB |
| ff_cold_high_supply | 1.3541 V | 1.3535 V | 51.9 deg | 9.6 us | 27.3 dB |
| ff_cold_slow_passives | 1.3536 V | 1.3503 V | 56.9 deg | 13.5 us | 24.0 dB |
| ff_low_supply_slow_passives | 1.3578 V | 1.3507 V | 55.3 deg | 12.4 us | 22.9 dB |

The limits are those of the specification: vout from 1.32 V to 1.38 V, at least 45 deg, at most 20 us and at least 20 dB.

| Limit | Worst case | Figure | Distance from the limit |
|---|---|---|---|
| vout at most 1.38 V | ff_slow_passives, 0 mA | 1.3616 V | 18.4 mV |
| vout at least 1.32 V | ff_cold_slow_passives, 5 mA | 1.3503 V | 30.3 mV |
| phase margin at least 45 deg | ss_fast_passives | 51.4 deg | 6.4 deg |
| t_on at most 20 us | ss_high_supply | 14.9 us | 5.1 us |
| psrr_100k at least 20 dB | ff_slow_passives and ff_low_supply_slow_passives | 22.9 dB | 2.9 dB |

The lowest margin is again at ss with low passives, where the smaller C_C and C_M and the lower R_M move the compensation zero up. The lowest rejection is with fast transistors and high passives, where the beta multiplier gives M_EA its least current and gm (note Rejection with fast transistors and high passives).

| Crossing | Earlier drawing (e92b18a) | Redrawn core (89f3256) | a75818b | This circuit (e5e7c3f) |
|---|---|---|---|---|
| ss_high_supply | 62.3 deg | 55.6 deg | 54.5 deg | 54.5 deg |
| ff_low_supply | 68.8 deg | 55.7 deg | 52.4 deg | 52.3 deg |
| ss_fast_passives | 59.0 deg | 52.1 deg | 51.4 deg | 51.4 deg |
| ff_slow_passives | 77.8 deg | 61.7 deg | 53.6 deg | 53.5 deg |

The table gives the phase margin at 0 mA and 50 pF. The earlier run had the comparator gate drive, the run at 89f3256 had the 1 um floor and the earlier bias block, and a75818b had the floor's n-well on its source, so the circuit changed between the runs as well as the drawing.

Before the supply-side change (commit ef6b8d8) the same crossings gave vout from 1.3447 V to 1.3498 V, margins from 50.0 deg to 60.0 deg and bias starts from 10.8 us to 13.9 us.
