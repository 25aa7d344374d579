donreg noise: output noise from .noise at 1 mA
.include ../spice/donreg.spice

.param iload=1m cload=0
.param f_spot=100k f_start=10k f_stop=1meg
.param f_flicker=10k f_band_low=100k f_band_high=10meg
.csparam band_low={f_band_low} band_high={f_band_high} flicker={f_flicker}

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

* highest density of the band, found on the swept points
let k = 0
let f_peak = 0
let vn_peak = 0
while k < length(frequency)
  if frequency[k] >= band_low * 0.999999 and frequency[k] <= band_high * 1.000001 and onoise_spectrum[k] > vn_peak
    let vn_peak = onoise_spectrum[k]
    let f_peak = frequency[k]
  end
  let k = k + 1
end
if vn_peak = 0
  echo "error: no swept point in the noise band"
  quit 1
end
set peak_hz = "$&f_peak"

* contribution of every device at the spot, the flicker point and the peak
noise v(vout) vsupply dec 1 100k 100k 1
print all > noise_devices.txt
noise v(vout) vsupply dec 1 $&flicker $&flicker 1
print all > noise_devices_10k.txt
noise v(vout) vsupply dec 1 $peak_hz $peak_hz 1
print all > noise_devices_peak.txt
.endc
.end
