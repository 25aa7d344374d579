donreg model check: the fitted model between the same supply and reference sources

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.2
vreference refsrc 0 dc {vref}
rreference refsrc vref 1k

ndut vin vref vout 0 donreg_fit

iload vout 0 dc {iload}
cload vout 0 {cload}

.control
pre_osdi donreg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
echo "op_vout_v = $&v(vout)"
ac dec 20 1k 1g
wrdata model_psrr.dat v(vout) v(vin)
noise v(vout) vsupply dec 20 1k 10meg
setplot previous
wrdata model_noise.dat onoise_spectrum
.endc
.end
