# Headroom of the loop and the feed-forward

The loop keeps every device in saturation only while the pass gate sits far enough below vin for M_B2 and far enough above gnd for M_CN, M_B1, M_FF and M_FS. The tightest point is zero load and hot, where the pass device needs the least V_SG and the gate rises toward vin. There M_B2 has only the pass device's V_SG across it.

The comparator drive that this core replaced took M_B2's current through a PMOS cascode M_FF in series with M_FB, so two saturated devices shared that V_SG. At ff, 85 C and 0 mA M_FF had 0.084 V across it against a V_DSAT of 0.190 V, and M_B2 and M_FB kept 18 mV to 29 mV above V_DSAT (operating points of the extracted earlier core, given under H4 in the design review). M_B2 now feeds the gate alone, its 176 um at 4 um long (44 units) keep V_DSAT near the weak-inversion floor, and the feed-forward cascode M_FF is an NMOS on vbc whose source s2 sits on M_FS at the density of M_CN. M_FF and M_CN therefore share the headroom of node a and need no part of the gate's distance from vin.

## Table

V_DS minus V_DSAT in volts at the operating point, from `make headroom` on the schematic (the corners of benches/headroom.toml: the process corners at -20 C and 85 C and both ends of the supply range). V_DSAT is the kit model's own.

| Corner | Load | Supply | M_B2 | M_FF | M_FS | M_CN | M_B1 | M_EA1 |
|---|---|---|---|---|---|---|---|---|
| tt_cold_low | 0 mA | 1.62 V | 0.529 | 0.609 | 0.211 | 0.608 | 0.211 | 0.963 |
| tt_cold_low | 5 mA | 1.62 V | 0.844 | 0.294 | 0.209 | 0.294 | 0.208 | 0.965 |
| tt_cold_high | 0 mA | 1.98 V | 0.485 | 1.001 | 0.220 | 1.000 | 0.221 | 0.952 |
| tt_cold_high | 5 mA | 1.98 V | 0.798 | 0.688 | 0.219 | 0.687 | 0.218 | 0.954 |
| tt_hot_low | 0 mA | 1.62 V | 0.163 | 0.794 | 0.268 | 0.793 | 0.268 | 0.824 |
| tt_hot_low | 5 mA | 1.62 V | 0.573 | 0.385 | 0.266 | 0.385 | 0.265 | 0.825 |
| tt_hot_high | 0 mA | 1.98 V | 0.121 | 1.185 | 0.278 | 1.184 | 0.278 | 0.813 |
| tt_hot_high | 5 mA | 1.98 V | 0.528 | 0.779 | 0.275 | 0.779 | 0.275 | 0.815 |
| ss_cold_low | 0 mA | 1.62 V | 0.578 | 0.572 | 0.208 | 0.571 | 0.208 | 0.974 |
| ss_cold_low | 5 mA | 1.62 V | 0.897 | 0.254 | 0.206 | 0.253 | 0.205 | 0.975 |
| ss_cold_high | 0 mA | 1.98 V | 0.547 | 0.952 | 0.217 | 0.951 | 0.217 | 0.963 |
| ss_cold_high | 5 mA | 1.98 V | 0.864 | 0.635 | 0.215 | 0.635 | 0.215 | 0.965 |
| ss_hot_low | 0 mA | 1.62 V | 0.230 | 0.745 | 0.265 | 0.744 | 0.265 | 0.838 |
| ss_hot_low | 5 mA | 1.62 V | 0.642 | 0.334 | 0.262 | 0.334 | 0.261 | 0.839 |
| ss_hot_high | 0 mA | 1.98 V | 0.199 | 1.125 | 0.274 | 1.124 | 0.274 | 0.827 |
| ss_hot_high | 5 mA | 1.98 V | 0.608 | 0.717 | 0.272 | 0.716 | 0.271 | 0.829 |
| ff_cold_low | 0 mA | 1.62 V | 0.468 | 0.649 | 0.216 | 0.649 | 0.216 | 0.948 |
| ff_cold_low | 5 mA | 1.62 V | 0.778 | 0.340 | 0.214 | 0.340 | 0.214 | 0.949 |
| ff_cold_high | 0 mA | 1.98 V | 0.405 | 1.061 | 0.226 | 1.060 | 0.227 | 0.936 |
| ff_cold_high | 5 mA | 1.98 V | 0.712 | 0.755 | 0.224 | 0.754 | 0.224 | 0.938 |
| ff_hot_low | 0 mA | 1.62 V | 0.087 | 0.843 | 0.274 | 0.842 | 0.275 | 0.803 |
| ff_hot_low | 5 mA | 1.62 V | 0.491 | 0.440 | 0.271 | 0.440 | 0.270 | 0.803 |
| ff_hot_high | 0 mA | 1.98 V | 0.027 | 1.250 | 0.284 | 1.248 | 0.286 | 0.791 |
| ff_hot_high | 5 mA | 1.98 V | 0.425 | 0.853 | 0.282 | 0.852 | 0.281 | 0.792 |

The smallest margin is M_B2's 27 mV at ff, 85 C, 1.98 V and 0 mA, where the pass device carries only the 12 uA of the bleed M_B3 and the 12 uA of M_EA. It is positive at every point, and 87 mV at the same corner at 1.62 V. M_FF and M_CN keep at least 0.25 V and M_FS and M_B1 at least 0.2 V. M_EA1, whose drain is node a, keeps 0.79 V.
