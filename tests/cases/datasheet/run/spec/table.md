| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent current | at most 80 | 62.5 | uA | tt | 62.5 | 62.5 | met on the schematic |
| output voltage | at least 1.32, at most 1.38 | 1.3431 | V | ss iload=0 vdd=1.62 | 1.3431 | 1.3521 | met on the schematic |
| loop phase margin | at least 45 | 52.509 | deg | ss cload=50p | 52.509 | 70 | met on the schematic |
| undershoot of the load step | at most 150 | 131.5 | mV | ss cload=50p | 118.2 | 131.5 | met on the schematic |
| supply rejection at 100 kHz | at least 20 | 24 | dB | ss iload=5m vdd=1.62 | 24 | 28 | met on the schematic |
| output noise at 100 kHz | at most 60 | 49.5 | nV/rtHz | ff iload=1m | 43 | 49.5 | met on the schematic |
| model against transistors | at most 3 | 1.7 | dB | ss iload=5m vdd=1.62 | 0.8 | 1.7 | met on the model |
| supply rejection at 1 MHz | at least 15 | 7.9 | dB | ss iload=5m vdd=1.62 | 7.9 | 9.6 | missed on the schematic (stretch) |
| largest fall at power-up | at most 10 | 0.15 | mV | ss cload=50p | 0.07 | 0.15 | met on the schematic |
