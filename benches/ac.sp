ac: differential gain and response shape of every code, bandwidth and high-pass corner at code 31
.param code=0
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

.control
let gain = vector(32)
let rise = vector(32)
let deviation = vector(32)
let code = 0

* every code, 10 MHz to 2 GHz against its own 10 MHz gain
while code < 32
  alter vcode = $&code
  ac dec 20 10e6 2e9
  let response = db(v(outp) - v(outn))
  let low = response[0]
  let highest = vecmax(response) - low
  meas ac at245 find response at=245e6
  set gain_code = $&low
  set rise_code = $&highest
  let shift = at245 - low
  set deviation_code = $&shift
  setplot const
  let gain[code] = $gain_code
  let rise[code] = $rise_code
  let deviation[code] = $deviation_code
  destroy all
  let code = code + 1
end

let step = gain[1,31] - gain[0,30]
let gain_code0_db = gain[0]
let gain_code31_db = gain[31]
let step_min_db = vecmin(step)
let step_max_db = vecmax(step)
let peak_db = vecmax(rise)
let flat245_db = vecmax(abs(deviation))
echo "gain_code0_db = $&gain_code0_db"
echo "gain_code31_db = $&gain_code31_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "peak_db = $&peak_db"
echo "flat245_db = $&flat245_db"

* bandwidth at code 31, the code pins left there by the loop
ac dec 40 10e6 40e9
let response = db(v(outp) - v(outn))
let target = response[0] - 3
meas ac bandwidth when response = target fall=last
let bw_ghz = bandwidth / 1e9
echo "bw_ghz = $&bw_ghz"
destroy all

* high-pass corner of the input coupling at code 31
ac dec 20 1e3 10e6
let response = db(v(outp) - v(outn))
let target = response[length(response) - 1] - 3
meas ac highpass when response = target rise=1
let highpass_khz = highpass / 1e3
echo "highpass_khz = $&highpass_khz"
.endc
.end
