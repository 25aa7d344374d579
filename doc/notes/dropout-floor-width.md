# Dropout floor width

## Failure

With the bias lines that ride through a supply dip, the settle row was met at every point on the schematic, but `signoff run signoff/donreg.toml` on the extracted core at commit fe27a97 read 61.5 mV at ss, 0 mA and 50 pF after the dip's return, against 5 mV. Every other point stayed under 1.5 mV.

## Cause

In the dip the pass device is in dropout and the loop winds its gate down. The floor M_FL, then 1 um wide, was meant to stop it, but at ss and -20 C it carries only about 8 uA with 1 V of V_SG, which cannot outweigh M_B1 (33 uA) less the little that M_EA still carries with vout at 1.2 V. The gate fell to 0.19 V. When the supply returned, vout overshot by 157 mV, M_EA drove node a up to 1.2 V and cut M_CN off, and M_B2 with the pull-up lifted the gate to 1.57 V, past the pass device's turn-off. At 0 mA only the bleed and M_EA discharge the 50 pF, so vout fell 290 mV below regulation before node a came back down and M_CN, with its net 13 uA against M_B2, slewed the gate back. The extracted core's node capacitance made this last 2.3 us, past the start of the settle window. These waveforms are from a copy of that run's supply deck at the one point, with the internal nodes saved.

## Fix

M_FL is 3 um wide, so that it carries about 24 uA in deep dropout at ss and the gate stops lower by less. The width was chosen on copies of the extracted supply and psrr decks with only M_FL's width changed:

| M_FL width | settle at ss, 0 mA, 50 pF | dropout_overshoot there | psrr_100k at ff, 5 mA | psrr_100k at ff_cold, 5 mA |
|---|---|---|---|---|
| 1 um | 59.3 mV | 156.6 mV | 27.2 dB | 26.2 dB |
| 2 um | 8.9 mV | 136.4 mV | 23.7 dB | 23.3 dB |
| 3 um | 2.7 mV | 123.8 mV | 21.3 dB | 21.2 dB |
| 4 um | 2.8 mV | 117.7 mV | 19.9 dB | 20.3 dB |

The floor sits close to its threshold at rest at ff and 5 mA, and its current there is a path from the gate to node a that lowers the rejection at 100 kHz, so 4 um missed the specification's 20 dB at ff. A longer floor (4 um to 16 um wide at L 0.5 um or 1 um) engaged too late and gave over 100 mV of settle at ss. `signoff run signoff/donreg.toml` at commit d2dda92, with M_FL at 3 um drawn and extracted, gives settle 1.07 mV to 2.69 mV over every corner and load, psrr_100k 21.2 dB at worst (ff_cold), and SIGNOFF OPEN with dropout_overshoot the one row open. At 3 um the drawn M_FL no longer takes the narrow-device branch of layout/mirrors.tcl, whose extra met1 had covered its bottom gate pad, and that pad alone was under the met1 minimum area. The script now pads it for every device below L 0.26 um.
