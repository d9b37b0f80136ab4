couple: gate attenuation at 1 GHz and high-pass corner of the input coupling alone

* SOURCES
* 50 ohm drive as in harness.inc, and vgcm at the replica's level from an operating point of
* the whole driver at tt (0.71 to 0.87 V over the corners).
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
rsrcp sigp inp 50
rsrcn sign inn 50
vvgcm vgcm 0 0.80

xdut inp inn gp gn vgcm 0 pfd_couple
.include ../cells/pfd_couple.sp

* GATE LOAD
* The extracted core's gate at code 31, the pair with its wiring and the off attenuator units,
* read 0.96 to 1.05 pF from 10 MHz to 1 GHz over the five corners.
cgatep gp 0 1p
cgaten gn 0 1p

.control
ac dec 50 1e3 1e10
let response = db((v(gp) - v(gn)) / (v(inp) - v(inn)))
meas ac band find response at=10e6
meas ac edge find response at=1e9
let target = band - 3
meas ac corner when response = target rise=1
let loss_1g_db = -edge
let loss_band_db = -band
let highpass_khz = corner / 1e3
echo "loss_1g_db = $&loss_1g_db"
echo "loss_band_db = $&loss_band_db"
echo "highpass_khz = $&highpass_khz"
.endc
.end
