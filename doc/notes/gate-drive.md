# Gate drive

The pass gate has a transient drive beside M_B2 and M_CN, drawn in cafvf_loop. Each half is a comparator and an inverter, and is off at rest. The pull-up half lifts the gate through M_UP when either of two detectors trips:

- M_DA, a 4/1 copy of one M_EA unit on vsense and vg, against M_TA (one M_B1 unit). Its node `above` rises when vout is above regulation.
- M_DX, a 1/2000 replica of M_P on vin and the gate, against M_TX (10 uA). Its node `excess` rises when the pass device would carry about 20 mA in saturation, which happens when the gate lags vin or vin is in dropout. This detector is also the dropout floor.

The pull-down half lowers the gate through M_DN when M_DB (a 4/1 copy of one M_EA unit) falls below M_TB (about a third of its rest current), so that vout is below regulation. M_XB holds `lower` at gnd while `excess` is high, so the floor wins over the pull-down in dropout.

## Devices

| Device | Type | W/L (um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|
| M_DA | pfet_01v8 | 4/1 | above | vg | vsense | vsense |
| M_TA | nfet_01v8 | 4/4 | above | vbn | gnd | gnd |
| M_DX | pfet_01v8 | 1/0.15 | excess | gate | vin | vin |
| M_TX | nfet_01v8 | 16/4 | excess | vbn | gnd | gnd |
| M_NA | nfet_01v8 | 1/0.5 | liftb | above | gnd | gnd |
| M_NX | nfet_01v8 | 1/0.5 | liftb | excess | gnd | gnd |
| M_LL | pfet_01v8 | 4/4 | liftb | vbp | vin | vin |
| M_UP | pfet_01v8 | 1/0.5 | gate | liftb | vin | vin |
| M_DB | pfet_01v8 | 4/1 | belowb | vg | vsense | vsense |
| M_TB | nfet_01v8 | 1/8 | belowb | vbn | gnd | gnd |
| M_IB | pfet_01v8 | 1/0.5 | lower | belowb | vsense | vsense |
| M_LB | nfet_01v8 | 1/4 | lower | vbn | gnd | gnd |
| M_XB | nfet_01v8 | 2/0.5 | lower | excess | gnd | gnd |
| M_DN | nfet_01v8 | 1/1 | gate | lower | gnd | gnd |

## Layout

The core layout will need these 14 devices and the new nets above, excess, liftb, belowb and lower. M_DA and M_DB sit on vsense, so they belong in the n-well of the M_EA row (or a well of their own on vsense), never in a vin well, and they should be placed beside the M_EA units because their trip point is a current ratio to M_EA. M_DX must be drawn with the M_P unit geometry (L 0.15 um) next to the pass array, since it replicates M_P. M_TA, M_TX, M_TB and M_LB are vbn mirrors and belong beside M_B1. M_UP and M_DN connect to the gate line, which should stay short.

## Results

Schematic, `signoff sim` of the benches named, with the drawing committed as "Raise the pull-up trip point".

| Figure | tt | ss | ff |
|---|---|---|---|
| top.overshoot_mv, 0 pF | 150.6 | 145.2 | 162.1 |
| top.overshoot_mv, 50 pF | 131.8 | 125.7 | 140.4 |
| top.undershoot_mv (worst of 0 and 50 pF) | 120.0 | 161.5 | 124.8 |
| supply.dropout_over_mv (5 mA, 50 pF) | 90.6 | 36.5 | 123.6 |
| supply.line_up_mv (5 mA, 50 pF) | 113.1 | 105.7 | 130.4 |
| supply.line_dn_mv (5 mA, 50 pF) | 98.5 | 127.1 | 94.0 |
| stab worst phase margin (deg) | 53.2 | 51.3 | 54.2 |
| noise.vn_100k_nv (1 mA) | 48.4 | 45.5 | 50.7 |
| noise.vn_peak_nv (1 mA) | 73.6 | 71.8 | 74.2 |
| psrr.psrr_100k_db (5 mA, 1.62 V) | 26.8 | 25.4 | 28.6 |

iq is 71.2 uA at tt. Before the gate drive, the schematic at tt gave 171.6 mV and 140.1 mV of overshoot at 0 and 50 pF, 355.7 mV of dropout overshoot and 205.9 mV and 226.2 mV of line rise and fall (5 mA, 50 pF).

Still short: the undershoot at ss and 50 pF is 161.5 mV, over the binding 150 mV limit, so this drawing must not be merged as it stands. The overshoot at 0 pF is over its 150 mV row at tt (150.6 mV) and ff (162.1 mV), the dropout overshoot is over 50 mV at tt and ff, and the line step misses its 100 mV stretch row at every corner. The same supply run at ff (5 mA, 50 pF) gave 193.1 mV of restart overshoot. The restart row is defined at 0.1 mA, which was not run. The noise peak exceeds 60 nV/rtHz, and it was not compared with the schematic before the change.

## Failures

**Pull-down ringing.** With M_DN at 1/0.5 um, the release at 0.1 mA and 50 pF became a relaxation oscillation between the two halves (top, tt, 50 pF: undershoot 488 mV, overshoot 363 mV). A 1 um long M_DN removed it (top, tt: 85.7 mV and 46.4 mV of overshoot at 0 and 50 pF, undershoot 114.1 mV). Weakening the pull-down further or moving its trip point with M_TB at 1/16 left line_dn at 161 mV, and M_TB at 1/6 gave 129 mV of undershoot at 50 pF.

**Pull-up on at rest at ss.** The first pull-up detector (M_DA 2/1 against M_TA 1/4) gave the best transients at tt (overshoot 85.7 and 46.4 mV, dropout 18.0 mV, line rise and fall 40.8 and 98.5 mV) and at ss (overshoot 78.5 and 55.2 mV, dropout 0.6 mV). At ff the dropout overshoot was 51.3 mV. The stab bench at ss and 0 mA failed, because the loop gain phase was 91 deg at 1 kHz. The operating point showed `above` at 0.69 V and M_UP conducting, since the narrow devices left M_TA barely stronger than M_DA (0.35 uA each at ss, -20 C). The good transients came from a detector that was nearly linear. M_DA was widened to 4/1 and M_TA to one full M_B1 unit so that both track the devices they copy.

**Trip point too far.** M_TA at 8/4 (two M_B1 units) kept the pull-up off during the release (top, tt: 168.9 and 179.0 mV of overshoot, 164.1 mV of undershoot at 50 pF) and left the dropout overshoot at 96.2 mV.

**Floor too high.** M_TX at 8/4 (5 uA) with M_UP at 4/0.5 made the floor and the pull-up oscillate (top, tt: about 510 mV of over- and undershoot), and the supply bench found vout at 1.03 V before the first event. M_UP at 2/0.5 with M_TX at 16/4 gave 180.7 mV of undershoot at 50 pF at tt, so M_UP stays at 1/0.5.

The next step is a trip point that is both off at rest at every corner and close to rest, for example a detector with hysteresis or one referred to node a, and a floor closer to the 5 mA gate voltage with its own compensation.
