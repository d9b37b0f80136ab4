cmt: common-mode and supply transfer to the output common mode and input capacitance at 245 MHz
.param code=0
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0
vsign sign 0 dc 0.9 ac 0
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

.control
set icm_worst = -1000
set supply_worst = -1000
set cin_worst = 0

* worst of codes 0 and 31, each source alone with unit amplitude
foreach transfercode 0 31
  alter vcode = $transfercode

  alter @vsigp[acmag] = 1
  alter @vsign[acmag] = 1
  ac lin 1 245e6 245e6
  let icm = db((v(outp) + v(outn))/2)
  if icm > $icm_worst
    set icm_worst = $&icm
  end
  destroy all

  * differential drive, for the capacitance seen at inp behind the 50 ohm source
  alter @vsign[acphase] = 180
  ac lin 1 245e6 245e6
  let cin = 1e15 * imag(-i(vsigp) / v(inp)) / (2 * pi * 245e6)
  if $transfercode = 0
    echo "cin_code0_ff = $&cin"
  else
    echo "cin_code31_ff = $&cin"
  end
  if cin > $cin_worst
    set cin_worst = $&cin
  end
  alter @vsign[acphase] = 0
  destroy all

  alter @vsigp[acmag] = 0
  alter @vsign[acmag] = 0
  alter @vsup[acmag] = 1
  ac lin 1 245e6 245e6
  let supply = db((v(outp) + v(outn))/2)
  if supply > $supply_worst
    set supply_worst = $&supply
  end
  alter @vsup[acmag] = 0
  destroy all
end
echo "icm_to_ocm_db = $icm_worst"
echo "supply_to_ocm_db = $supply_worst"
echo "cin_ff = $cin_worst"
.endc
.end
