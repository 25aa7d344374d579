* donreg: 1.35 V capacitor-less regulator

.subckt donreg vin vref vout gnd
xbias vin vbn vbp vbc holdb boost gnd bias
xcore vin vref vsh vg vout vout vbn vbp vbc holdb gnd core
xfilter vsh vg boost gnd ref_filter
.ends donreg
