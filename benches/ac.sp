ac: differential gain of every code at 10 MHz, bandwidth at code 31
.param code=0
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd 0 pomflashdriver
.include ../cells/pomflashdriver.sp

.control
let gain = vector(32)
let code = 0

* every code
while code < 32
  alter vcode = $&code
  ac lin 1 10e6 10e6
  let gain_code = db(v(outp) - v(outn))
  set value = $&gain_code
  setplot const
  let gain[code] = $value
  destroy all
  let code = code + 1
end

let step = gain[1,31] - gain[0,30]
let gain_code0_db = gain[0]
let gain_code31_db = gain[31]
let step_min_db = vecmin(step)
let step_max_db = vecmax(step)
echo "gain_code0_db = $&gain_code0_db"
echo "gain_code31_db = $&gain_code31_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"

* bandwidth at code 31, the code pins left there by the loop
ac dec 40 10e6 40e9
let response = db(v(outp) - v(outn))
let reference = response[0]
let target = reference - 3
meas ac bandwidth when response = target fall=last
let bw_ghz = bandwidth / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
