donreg noise: output noise from .noise at 1 mA
.include ../spice/donreg.spice

.param iload=1m cload=0
.param f_spot=100k f_start=10k f_stop=1meg

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.2
vreference refsrc 0 {vref}
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

iload vout 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let ground_current = -i(vsupply) - @iload[dc]
echo "op_vout_v = $&v(vout)"
echo "op_ground_ua = $&ground_current"
if v(vout) < 1.25 or v(vout) > 1.45 or ground_current < 30u
  echo "error: dead operating point, vout $&v(vout) V, ground current $&ground_current A"
  quit 1
end
noise v(vout) vsupply dec 20 1k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum

* contribution of every device at the spot frequency
noise v(vout) vsupply dec 1 100k 100k 1
print all > noise_devices.txt
.endc
.end
