ac: differential gain, bandwidth, response shape and low-frequency response of every code
.param code=0
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck four to seven times faster than the default Sparse solver, with the same
* figures.
.options klu

.control
let gain = vector(32)
let rise = vector(32)
let deviation = vector(32)
let bandwidth = vector(32)
let lowdrop = vector(32)
let corner = vector(32)
let code = 0

* every code from 10 kHz to 10 GHz against its own 10 MHz gain
while code < 32
  alter vcode = $&code
  ac dec 20 1e4 1e10
  let response = db(v(outp) - v(outn))
  meas ac low find response at=10e6
  meas ac at1 find response at=1e6
  meas ac at245 find response at=245e6
  meas ac top max response from=10e6 to=2e9
  let target = low - 3
  meas ac upper when response = target fall=last
  meas ac lower when response = target rise=1
  let highest = top - low
  let shift = at245 - low
  let drop = at1 - low
  set gain_code = $&low
  set rise_code = $&highest
  set deviation_code = $&shift
  set bandwidth_code = $&upper
  set drop_code = $&drop
  set corner_code = $&lower
  setplot const
  let gain[code] = $gain_code
  let rise[code] = $rise_code
  let deviation[code] = $deviation_code
  let bandwidth[code] = $bandwidth_code
  let lowdrop[code] = $drop_code
  let corner[code] = $corner_code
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
let bw_min_ghz = vecmin(bandwidth) / 1e9
let lf_dev_db = vecmax(abs(lowdrop))
let highpass_khz = vecmax(corner) / 1e3
echo "gain_code0_db = $&gain_code0_db"
echo "gain_code31_db = $&gain_code31_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "peak_db = $&peak_db"
echo "flat245_db = $&flat245_db"
echo "bw_min_ghz = $&bw_min_ghz"
echo "lf_dev_db = $&lf_dev_db"
echo "highpass_khz = $&highpass_khz"

* codes that set the worst bandwidth and high-pass corner
let code = 31
let bw_min_code = 0
let highpass_code = 0
while code >= 0
  if bandwidth[code] = vecmin(bandwidth)
    let bw_min_code = code
  end
  if corner[code] = vecmax(corner)
    let highpass_code = code
  end
  let code = code - 1
end
echo "bw_min_code = $&bw_min_code"
echo "highpass_code = $&highpass_code"

* bandwidth at code 31 on a finer grid, the code pins left there by the loop
let reference = gain[31] - 3
set target_db = $&reference
ac dec 40 1e9 4e10
let response = db(v(outp) - v(outn))
let target = $target_db
meas ac bandwidth31 when response = target fall=last
let bw_ghz = bandwidth31 / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
