# Gate drive

This drive has been replaced by the continuous drive of the note Continuous gate drive, because its comparators made the output limit-cycle after every falling supply edge. The text below describes the replaced circuit and its sizing attempts.

The pass gate has a transient drive beside M_B2 and M_CN, drawn in cafvf_loop. Each half is a current comparator followed by an inverter, and both are off at rest. Every trip point is a ratio of unit devices that carry the loop's own currents. The detectors are built from the M_EA unit (20/1 at 2.5 uA) and the sinks from the M_B1 unit (4/4 on vbn, 2.5 uA), so that the ratio at rest, and with it the offset at which a half trips, moves little with the corner.

The pull-up half lifts the gate through M_UP when either of two detectors trips:

- M_DA, half an M_EA unit on vsense and vg, against M_TA (one M_B1 unit). M_DA carries half the current of an M_EA unit at rest, so `above` sits near gnd and rises once M_DA's current has doubled, which is a few tens of millivolts above regulation.
- M_DX, a 1/2000 replica of M_P on vin and the gate, against M_TX (10 uA). Its node `excess` rises when the pass device would carry about 20 mA in saturation. This is the dropout floor.

The pull-down half lowers the gate through M_DN when M_DB (one M_EA unit) falls below M_TB (one M_B1 unit at twice its length, half the current), so it trips once M_DB's current has halved. M_LB (one M_B1 unit) discharges `lower` quickly when vout returns. M_XB holds `lower` at gnd while `excess` is high, so the floor wins over the pull-down in dropout.

## Devices

| Device | Type | W/L (um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|
| M_DA | pfet_01v8 | 10/1 | above | vg | vsense | vsense |
| M_TA | nfet_01v8 | 4/4 | above | vbn | gnd | gnd |
| M_DX | pfet_01v8 | 1/0.15 | excess | gate | vin | vin |
| M_TX | nfet_01v8 | 16/4 | excess | vbn | gnd | gnd |
| M_NA | nfet_01v8 | 1/0.5 | liftb | above | gnd | gnd |
| M_NX | nfet_01v8 | 1/0.5 | liftb | excess | gnd | gnd |
| M_LL | pfet_01v8 | 4/4 | liftb | vbp | vin | vin |
| M_UP | pfet_01v8 | 2/0.5 | gate | liftb | vin | vin |
| M_DB | pfet_01v8 | 20/1 | belowb | vg | vsense | vsense |
| M_TB | nfet_01v8 | 4/8 | belowb | vbn | gnd | gnd |
| M_IB | pfet_01v8 | 1/0.5 | lower | belowb | vsense | vsense |
| M_LB | nfet_01v8 | 4/4 | lower | vbn | gnd | gnd |
| M_XB | nfet_01v8 | 2/0.5 | lower | excess | gnd | gnd |
| M_DN | nfet_01v8 | 1/1 | gate | lower | gnd | gnd |

At ss, 0 mA and 1.62 V the operating point puts `above` at 37 mV, `belowb` at 1.31 V, `lower` at gnd and `liftb` at vin, with 0.97 uA in M_DA and 1.15 uA in M_DB. M_EA1 carries 1.84 uA there, not 2.5 uA, because its current is the difference of the vbn and vbp mirrors, so the pull-down ratio is 1.6 rather than 2 at that corner.

## Results

Schematic, `signoff sim` of the benches named, with the drawing committed as "Size the gate-drive detectors in M_EA and M_B1 units". The supply figures are at 5 mA and 50 pF.

| Figure | tt | ss | ff |
|---|---|---|---|
| top.overshoot_mv, 0 pF | 90.9 | 88.8 | 112.2 |
| top.overshoot_mv, 50 pF | 64.6 | 53.7 | 67.4 |
| top.undershoot_mv, 0 pF | 100.6 | 91.8 | 105.7 |
| top.undershoot_mv, 50 pF | 111.7 | 99.5 | 121.4 |
| top.startup_fall_mv (worst of 0 and 50 pF) | 0.1 | 0.1 | 0.1 |
| supply.dropout_over_mv | 60.1 | 2.8 | 67.0 |
| supply.line_up_mv | 78.6 | 70.8 | 70.2 |
| supply.line_dn_mv | 92.0 | 117.7 | 89.1 |
| supply.restart_over_mv | 107.6 | 25.8 | 195.7 |
| stab worst phase margin (deg) | 54.1 | 51.4 | 55.2 |
| noise.vn_100k_nv (1 mA) | 48.6 | 45.6 | 50.9 |
| noise.vn_peak_nv (1 mA) | 73.6 | 71.8 | 74.2 |
| psrr.psrr_100k_db (5 mA, 1.62 V) | 26.7 | 25.4 | 28.6 |

iq is 73.0 uA at tt. The worst margin is over the stab bench's loads (1.62 V and 1.98 V, 0 and 5 mA, 0 and 50 pF). The noise peak is the same as that of the schematic without a gate drive (73.6 nV/rtHz at tt, 74.3 at ff), so the drive does not set it.

The supply bench at tt over its other loads gave these line steps and dropout overshoots:

| Load | line_up_mv | line_dn_mv | dropout_over_mv |
|---|---|---|---|
| 0 mA, 0 pF | 251.8 | 564.9 | 421.3 |
| 0 mA, 50 pF | 117.8 | 121.5 | 249.9 |
| 5 mA, 0 pF | 71.8 | 91.9 | 58.4 |
| 5 mA, 50 pF | 78.6 | 92.0 | 60.1 |

Every binding row holds on the schematic at tt, ss and ff, and the overshoot row is met at every corner. Still short: the dropout overshoot at 5 mA and 50 pF is over 50 mV at tt (60.1 mV) and ff (67.0 mV). The line step misses its stretch row at ss and at 0 mA. At 0 mA and 0 pF the rising supply edge lifts vout by 252 mV, the pull-up then drives the gate to vin, and vout falls to 0.78 V about 200 ns later. With M_UP disconnected the same case fell by 145 mV, so the pull-up over-corrects there. The restart overshoot was run at 5 mA only, not at its own 0.1 mA.

## Layout

The core layout will need these 14 devices and the nets above, excess, liftb, belowb and lower. M_DA and M_DB sit on vsense, so they belong in the n-well of the M_EA row (or a well of their own on vsense), never in a vin well. They should be drawn as M_EA units are (M_DB as a full unit, M_DA as half of one) and placed in the M_EA row, because their trip point is a current ratio to M_EA. M_TA, M_TB, M_LB and M_TX are vbn devices at the M_B1 unit width and belong beside M_B1. M_DX must be drawn with the M_P unit geometry (L 0.15 um) next to the pass array, since it replicates M_P. M_UP and M_DN connect to the gate line, which should stay short.

## Failures

The figures of this section name the bench, corner and load. Those of the power-up fall, the weaker pull-downs, M_IB, M_TX and M_UP came from the top and supply decks that `signoff sim` wrote, rerun in ngspice with the netlist edited, and were checked against `signoff sim` for the committed sizes.

**Pull-up on at rest at ss.** The first pull-up detector (M_DA 2/1 against M_TA 1/4) gave the best transients, but the stab bench at ss and 0 mA failed with a loop phase of 91 deg at 1 kHz. The operating point showed `above` at 0.69 V and M_UP conducting, since the narrow devices left M_TA barely stronger than M_DA (0.35 uA each at ss, -20 C). The fix is the unit ratio above, with no device narrower than the units it copies.

**Trip points too far from rest.** M_DA at 4/1 against one M_B1 unit needed M_DA's current to rise five times, and M_DB at 4/1 against M_TB at 1/8 tripped only below a third of its rest current. The pull-up stopped late and the pull-down started late, so the dip after a release at 50 pF reached 161.5 mV at ss (top, ss, 50 pF), over the undershoot limit. With the detectors at 10/1 and 20/1 against 4/4 and 4/8, that dip fell to 120.1 mV (top, ss, 50 pF) and the worst overshoot to 126.4 mV (top, ff, 0 pF).

**Pull-down carried vout past vg at power-up.** With M_LB at 1/4 the pull-down fired while vout rose through 1 V at power-up and was released too slowly, so vout overshot the rising vg and fell back by 50.6 mV (top, ss, 50 pF) and 20.1 mV (top, tt, 50 pF). With M_DN disconnected the fall was 0.1 mV. Weakening M_DN (1/4, or a tail of four M_B1 units in series with it) also removed the fall but raised line_dn to 129 mV to 149 mV at tt and ss. M_LB at one M_B1 unit turns M_DN off fast enough to remove the fall (0.1 mV at every corner) and leaves line_dn at 92.0 mV at tt (supply, 5 mA, 50 pF). A wider M_IB (2/0.5 or 4/0.5) brought the fall back (18.2 mV and 41.1 mV at ss, 50 pF).

**Floor near the 5 mA gate voltage.** M_TX at 12/4 (a floor near 15 mA) engaged at rest at 5 mA, pulling vout to 1.306 V at tt and 1.278 V at ss before the first supply event. The likely cause is that M_DX, one narrow device at L 0.15 um with its drain near gnd, does not carry 1/2000 of M_P's current when M_P has only 0.27 V across it at ss. M_TX at 8/4 raised the dropout overshoot to 104.9 mV and line_dn to 142.2 mV (supply, tt, 5 mA, 50 pF). M_TX stays at 16/4.

**Pull-down ringing.** With M_DN at 1/0.5 the release at 0.1 mA and 50 pF became a relaxation oscillation between the two halves (top, tt, 50 pF: 488 mV of undershoot). M_DN is 1 um long.

**Pull-up strength.** M_UP at 1/0.5 left 116.1 mV, 110.4 mV and 126.4 mV of overshoot at 0 pF (ss, tt, ff), and 2/0.5 lowers them to the figures above. Doubling M_UP moved the dropout overshoot at tt from 54.3 mV to 57.1 mV (supply, 5 mA, 50 pF). The overshoot rises during the 200 ns supply edge, while node a is still near 0.1 V from the dropout and M_CN pulls the gate down.

The dropout overshoot needs a floor that holds node a near its rest voltage in dropout, or a replica of M_P that sees the pass device's own drain voltage, rather than a stronger pull-up.

## Later change

After the merge with the bias hold port and the supply feed-forward, M_IB became 1/1, M_TA 3/4 and M_UP 2/0.7, for the reasons given in the note Transients of the merged core. The tables above keep the sizes and figures of the drive as it was first drawn.
