kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 80
unit = "uA"
about = "quiescent current"
corners = ["tt"]

[[spec]]
name = "vout_accuracy"
figure = "dc.vout_v"
min = 1.32
max = 1.38
unit = "V"
about = "output voltage"
at = {vdd = [1.62, 1.98], iload = "0"}

[[spec]]
name = "phase_margin"
figure = "stab.pm_deg"
min = 45
unit = "deg"
about = "loop phase margin"
at = {cload = "50p"}

[[spec]]
name = "undershoot"
figure = "top.undershoot_mv"
max = 150
unit = "mV"
about = "undershoot of the load step"
at = {cload = "50p"}

[[spec]]
name = "psrr_100k"
figure = "psrr.psrr_100k_db"
min = 20
unit = "dB"
about = "supply rejection at 100 kHz"
at = {vdd = 1.62, iload = "5m"}

[[spec]]
name = "noise_100k"
figure = "noise.vn_100k_nv"
max = 60
unit = "nV/rtHz"
about = "output noise at 100 kHz"
at = {iload = "1m"}

[[spec]]
name = "model_psrr"
figure = "model.psrr_error_db"
max = 3
unit = "dB"
about = "model against transistors"
at = {vdd = 1.62, iload = "5m"}

[[spec]]
name = "psrr_1m"
figure = "psrr.psrr_1m_db"
min = 15
unit = "dB"
about = "supply rejection at 1 MHz"
at = {vdd = 1.62, iload = "5m"}
stretch = true
