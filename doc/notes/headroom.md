# Headroom of the loop and the feed-forward

The loop keeps every device in saturation only while the pass gate sits far enough below vin for M_B2 and far enough above gnd for M_CN, M_B1, M_FF and M_FS. The tightest point is zero load and hot, where the pass device needs the least V_SG and the gate rises toward vin. There M_B2 has only the pass device's V_SG across it.

The comparator drive that this core replaced took M_B2's current through a PMOS cascode M_FF in series with M_FB, so two saturated devices shared that V_SG. At ff, 85 C and 0 mA M_FF had 0.084 V across it against a V_DSAT of 0.190 V, and M_B2 and M_FB kept 18 mV to 29 mV above V_DSAT (operating points of the extracted earlier core, given under H4 in the design review). M_B2 now feeds the gate alone, its 176 um at 4 um long (44 units) keep V_DSAT near the weak-inversion floor, and the feed-forward cascode M_FF is an NMOS on vbc whose source s2 sits on M_FS at the density of M_CN. M_FF and M_CN therefore share the headroom of node a and need no part of the gate's distance from vin.

## Table

V_DS minus V_DSAT in volts at the operating point, from `make headroom` on the schematic at commit e5e7c3f, with the floor at 3 um and its well on vin (the corners of benches/headroom.toml: the process corners at -20 C and 85 C and both ends of the supply range). V_DSAT is the kit model's own. The last column is the threshold of the floor M_FL less its V_SG, its distance from engaging, which the note Settle budget discusses.

| Corner | Load | Supply | M_B2 | M_FF | M_FS | M_CN | M_B1 | M_EA1 | M_FL_off |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_low | 0 mA | 1.62 V | 0.532 | 0.595 | 0.219 | 0.593 | 0.220 | 0.954 | 0.437 |
| tt_cold_low | 5 mA | 1.62 V | 0.844 | 0.284 | 0.217 | 0.283 | 0.217 | 0.955 | 0.126 |
| tt_cold_high | 0 mA | 1.98 V | 0.489 | 0.985 | 0.229 | 0.983 | 0.231 | 0.941 | 0.883 |
| tt_cold_high | 5 mA | 1.98 V | 0.798 | 0.676 | 0.228 | 0.675 | 0.229 | 0.943 | 0.573 |
| tt_hot_low | 0 mA | 1.62 V | 0.167 | 0.781 | 0.274 | 0.780 | 0.275 | 0.816 | 0.544 |
| tt_hot_low | 5 mA | 1.62 V | 0.573 | 0.376 | 0.271 | 0.375 | 0.271 | 0.817 | 0.141 |
| tt_hot_high | 0 mA | 1.98 V | 0.125 | 1.169 | 0.286 | 1.167 | 0.288 | 0.801 | 1.004 |
| tt_hot_high | 5 mA | 1.98 V | 0.527 | 0.767 | 0.284 | 0.766 | 0.285 | 0.803 | 0.603 |
| ss_cold_low | 0 mA | 1.62 V | 0.581 | 0.560 | 0.214 | 0.559 | 0.215 | 0.966 | 0.469 |
| ss_cold_low | 5 mA | 1.62 V | 0.897 | 0.246 | 0.212 | 0.245 | 0.212 | 0.968 | 0.153 |
| ss_cold_high | 0 mA | 1.98 V | 0.551 | 0.938 | 0.224 | 0.937 | 0.225 | 0.954 | 0.903 |
| ss_cold_high | 5 mA | 1.98 V | 0.864 | 0.625 | 0.223 | 0.624 | 0.223 | 0.956 | 0.589 |
| ss_hot_low | 0 mA | 1.62 V | 0.233 | 0.735 | 0.269 | 0.733 | 0.270 | 0.831 | 0.569 |
| ss_hot_low | 5 mA | 1.62 V | 0.642 | 0.327 | 0.267 | 0.326 | 0.267 | 0.833 | 0.163 |
| ss_hot_high | 0 mA | 1.98 V | 0.203 | 1.111 | 0.281 | 1.110 | 0.282 | 0.818 | 1.019 |
| ss_hot_high | 5 mA | 1.98 V | 0.608 | 0.707 | 0.278 | 0.705 | 0.279 | 0.820 | 0.614 |
| ff_cold_low | 0 mA | 1.62 V | 0.472 | 0.632 | 0.226 | 0.631 | 0.227 | 0.936 | 0.392 |
| ff_cold_low | 5 mA | 1.62 V | 0.778 | 0.327 | 0.224 | 0.326 | 0.224 | 0.937 | 0.088 |
| ff_cold_high | 0 mA | 1.98 V | 0.409 | 1.042 | 0.237 | 1.041 | 0.239 | 0.923 | 0.858 |
| ff_cold_high | 5 mA | 1.98 V | 0.711 | 0.740 | 0.235 | 0.739 | 0.236 | 0.925 | 0.555 |
| ff_hot_low | 0 mA | 1.62 V | 0.091 | 0.827 | 0.280 | 0.826 | 0.282 | 0.793 | 0.502 |
| ff_hot_low | 5 mA | 1.62 V | 0.490 | 0.430 | 0.277 | 0.429 | 0.278 | 0.794 | 0.109 |
| ff_hot_high | 0 mA | 1.98 V | 0.031 | 1.231 | 0.294 | 1.228 | 0.297 | 0.777 | 0.978 |
| ff_hot_high | 5 mA | 1.98 V | 0.424 | 0.839 | 0.292 | 0.837 | 0.293 | 0.779 | 0.589 |

The smallest margin is M_B2's 31 mV at ff, 85 C, 1.98 V and 0 mA, where the pass device carries only the 13 uA of the bleed M_B3 and the 13 uA of M_EA. It is positive at every point, and 91 mV at the same corner at 1.62 V. M_FF and M_CN keep at least 0.24 V and M_FS and M_B1 at least 0.21 V. M_EA1, whose drain is node a, keeps 0.78 V.
