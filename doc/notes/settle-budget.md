# Settle budget at the pass gate

From 2 us after a supply event the output must stay within 5 mV of its final level (the row settle). The loop answers a current drawn from the pass gate by moving M_EA's current, so every slow current into or out of the gate shows at vout through 1/gm of M_EA: 1 uA drawn from the gate raises vout by about 5.7 mV at tt. Together, the slow sources at the gate must therefore stay under about 0.8 uA from 2 us after any event, and the bias lines, which move M_EA, M_B2 and M_CN directly, must be back at their rest values by then.

The sources are:

| Term | Devices | Why it is slow |
|---|---|---|
| feed_forward | M_FF, the NMOS cascode on vbc | C_FF draws C_FF d(s2 - vin)/dt while s2 follows vbc |
| pull_up | M_UO and M_VO, the output and supply-edge pull-ups | the mirror nodes um and vm return through diode-connected devices |
| floor | M_FL | its current follows the gate while the pass device is near the edge of saturation |
| source | M_B2 | its current follows vbp and its own V_SD |

## Figures

`make budget` (benches/budget.toml, on the schematic) runs the events of the supply bench up to the brown-out at every corner, at 0 and 5 mA and 0 and 50 pF, and prints the largest distance of each term and each line from its final level from 2 us to 10 us after the event. The final level is the mean over the 1 us before the next event. The figures below are from that run at commit d2dda92, each the worst over the four loads of its corner. Currents are in uA and voltages in mV.

| Corner | Event | feed_forward | pull_up | floor | source | vbn | vbp | vbc | vout |
|---|---|---|---|---|---|---|---|---|---|
| tt | rising edge | 0.124 | 0.002 | 0.000 | 0.313 | 1.25 | 0.92 | 0.25 | 0.68 |
| tt | falling edge | 0.108 | 0.107 | 0.017 | 0.305 | 1.09 | 0.90 | 0.34 | 1.11 |
| tt | dip's return | 0.040 | 0.001 | 0.001 | 0.040 | 0.02 | 0.12 | 0.87 | 0.91 |
| ss | rising edge | 0.112 | 0.001 | 0.000 | 0.317 | 1.23 | 0.98 | 0.37 | 0.61 |
| ss | falling edge | 0.089 | 0.098 | 0.007 | 0.306 | 0.98 | 0.95 | 0.17 | 0.97 |
| ss | dip's return | 0.063 | 0.001 | 0.009 | 0.036 | 0.11 | 0.11 | 1.17 | 1.68 |
| ff | rising edge | 0.160 | 0.022 | 0.000 | 0.363 | 1.49 | 0.93 | 0.33 | 0.82 |
| ff | falling edge | 0.144 | 0.025 | 0.025 | 0.352 | 1.34 | 0.95 | 0.38 | 0.92 |
| ff | dip's return | 0.095 | 0.019 | 0.000 | 0.062 | 0.14 | 0.19 | 3.68 | 1.34 |
| ff_cold | rising edge | 0.148 | 0.002 | 0.000 | 0.321 | 1.30 | 0.81 | 0.20 | 0.70 |
| ff_cold | falling edge | 0.136 | 0.049 | 0.026 | 0.317 | 1.20 | 0.81 | 0.29 | 0.93 |
| ff_cold | dip's return | 0.014 | 0.001 | 0.011 | 0.081 | 0.16 | 0.21 | 2.18 | 0.62 |

The sum of the four terms stays under 0.55 uA at every corner and event (ff, rising edge), and the largest vout figure is 1.68 mV at ss after the dip's return. After the line step the lines settle to new rest values, since each follows vin by a millivolt or so, and M_B2's current follows vbp. The bench also runs a copy of the regulator whose lines are frozen from 2 us after the dip's return; the difference of the two outputs, the lines' own share of vout, is at most 0.34 mV (ff).

Before the bias lines were made to ride through the dip (note Bias lines through a supply dip), the same bench at commit f5160b9 gave a feed_forward term of 0.65 uA (ss) to 1.34 uA (ff_cold) after the dip's return, because vbc fell by up to 148 mV in the dip and s2 followed it back for microseconds, and a vout figure of 6.3 mV to 9.0 mV. The feed-forward term has no filter of its own to recover from, so it now follows vbc alone.

## The floor at rest

M_FL engages where the pass device leaves saturation, which at 5 mA and 1.62 V is close to the operating point. Its n-well is on vin, so its V_SB is the pass device's V_SD and its threshold at rest is raised by the body effect. `make headroom` prints its threshold less its V_SG at rest (the column M_FL_off) at -20 C and 85 C. At 5 mA and 1.62 V the floor is 153 mV (-20 C) and 163 mV (85 C) below its threshold at ss, 126 mV and 141 mV at tt, and 88 mV (-20 C, the corner ff_cold) and 109 mV (85 C) at ff (`make headroom` at commit e5e7c3f). On the psrr decks of the schematic at the same commit it carries 0.13 uA at ss, 0.32 uA at tt, 0.44 uA at ff_cold and 0.67 uA at ff in weak inversion, against 9.5 uA to 16.2 uA in M_EA. At 0 mA, or at 1.98 V, it stays at least 0.39 V below its threshold at every corner. Its current at rest follows the supply into node a, which lowers the rejection at 100 kHz (note Rejection with fast transistors and high passives). The floor enters the settle budget only by its change, which is at most 0.026 uA in the run above.
