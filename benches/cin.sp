cin: input capacitance of the flash a side, in both clock phases
.param rate=10e6 clock_delay=2.5n step=10m
.include flash.inc
.include trims.inc
.include flash_dut.inc
.include ../cells/pfc_flash.sp

* INPUTS
* Both inputs sit at 0.65 V from ideal sources, whose charge is the flash's input charge. The
* clock (10 MHz here) is low until 2.5 ns and high for the rest of the run. A differential step of
* 20 mV at 1 ns falls in the low phase and its return at 4 ns in the high phase, after the latches
* have settled. Each charge is taken over 1 ns from 0.1 ns before its step, less the current of
* the quiet 0.5 ns before.
vfp flashp 0 pwl(0 0.65 1n 0.65 1.03n {0.65 + step} 4n {0.65 + step} 4.03n 0.65)
vfn flashn 0 pwl(0 0.65 1n 0.65 1.03n {0.65 - step} 4n {0.65 - step} 4.03n 0.65)

.control
save vfp#branch vfn#branch
tran 5p 5n 0 10p
let step_v = 10m
let cin_ff = 0
foreach start 0.9e-9 3.9e-9
  let quiet_from = $start - 0.5e-9
  let stop = $start + 1e-9
  foreach side p n
    meas tran quiet avg i(vf$side) from=$&quiet_from to=$start
    meas tran charge integ i(vf$side) from=$start to=$&stop
    let cin = 1e15 * abs(charge - quiet * 1e-9) / step_v
    if $start < 2e-9
      echo "cin_low_ff_$side = $&cin"
    else
      echo "cin_high_ff_$side = $&cin"
    end
    let cin_ff = max(cin_ff, cin)
  end
end
echo "cin_ff = $&cin_ff"
.endc
.end
