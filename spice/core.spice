* donreg core: replica level shifter, CAFVF loop and pass array

.subckt core vin vref vsh vg vsense vout vbn vbp vbc holdb gnd
xshift vref vsh vbn gnd level_shift
xloop vin vsense vout vg gate a vbn vbp vbc holdb gnd cafvf_loop
xpass vin gate a vout vsense pass_array
.ends core
