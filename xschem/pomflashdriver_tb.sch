v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pomflashdriver.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -140 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 -120 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 -80 0 0 {name=l3 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} -140 -60 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} -140 -20 0 0 {name=l5 sig_type=std_logic lab=g4}
C {lab_pin.sym} -140 0 0 0 {name=l6 sig_type=std_logic lab=g3}
C {lab_pin.sym} -140 20 0 0 {name=l7 sig_type=std_logic lab=g2}
C {lab_pin.sym} -140 40 0 0 {name=l8 sig_type=std_logic lab=g1}
C {lab_pin.sym} -140 60 0 0 {name=l9 sig_type=std_logic lab=g0}
C {lab_pin.sym} -140 100 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 140 -20 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 0 0 1 {name=l12 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -180 3 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 180 1 0 {name=l14 sig_type=std_logic lab=vss}
C {vsource.sym} -600 400 0 0 {name=vsup value=1.2}
C {lab_pin.sym} -600 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 430 0 0 {name=l16 lab=GND}
C {vsource.sym} -480 400 0 0 {name=vgnd value=0}
C {lab_pin.sym} -480 370 0 0 {name=l17 sig_type=std_logic lab=vss}
C {gnd.sym} -480 430 0 0 {name=l18 lab=GND}
C {isource.sym} -360 400 0 0 {name=iiref value=100u}
C {lab_pin.sym} -360 370 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 430 0 0 {name=l20 sig_type=std_logic lab=iref}
C {vsource.sym} -240 400 0 0 {name=vvcmref value=0.65}
C {lab_pin.sym} -240 370 0 0 {name=l21 sig_type=std_logic lab=vcmref_src}
C {gnd.sym} -240 430 0 0 {name=l22 lab=GND}
C {res.sym} -120 400 0 0 {name=rvcmref value=1k}
C {lab_pin.sym} -120 370 0 0 {name=l23 sig_type=std_logic lab=vcmref_src}
C {lab_pin.sym} -120 430 0 0 {name=l24 sig_type=std_logic lab=vcmref}
C {vsource.sym} 0 400 0 0 {name=vg4 value=1.2}
C {lab_pin.sym} 0 370 0 0 {name=l25 sig_type=std_logic lab=g4}
C {gnd.sym} 0 430 0 0 {name=l26 lab=GND}
C {vsource.sym} 120 400 0 0 {name=vg3 value=1.2}
C {lab_pin.sym} 120 370 0 0 {name=l27 sig_type=std_logic lab=g3}
C {gnd.sym} 120 430 0 0 {name=l28 lab=GND}
C {vsource.sym} 240 400 0 0 {name=vg2 value=1.2}
C {lab_pin.sym} 240 370 0 0 {name=l29 sig_type=std_logic lab=g2}
C {gnd.sym} 240 430 0 0 {name=l30 lab=GND}
C {vsource.sym} -600 560 0 0 {name=vg1 value=1.2}
C {lab_pin.sym} -600 530 0 0 {name=l31 sig_type=std_logic lab=g1}
C {gnd.sym} -600 590 0 0 {name=l32 lab=GND}
C {vsource.sym} -480 560 0 0 {name=vg0 value=1.2}
C {lab_pin.sym} -480 530 0 0 {name=l33 sig_type=std_logic lab=g0}
C {gnd.sym} -480 590 0 0 {name=l34 lab=GND}
C {vsource.sym} -360 560 0 0 {name=vpd value=0}
C {lab_pin.sym} -360 530 0 0 {name=l35 sig_type=std_logic lab=pd}
C {gnd.sym} -360 590 0 0 {name=l36 lab=GND}
C {vsource.sym} -240 560 0 0 {name=vsigp value="dc 0.9 ac 0.5"}
C {lab_pin.sym} -240 530 0 0 {name=l37 sig_type=std_logic lab=sigp}
C {gnd.sym} -240 590 0 0 {name=l38 lab=GND}
C {vsource.sym} -120 560 0 0 {name=vsign value="dc 0.9 ac 0.5 180"}
C {lab_pin.sym} -120 530 0 0 {name=l39 sig_type=std_logic lab=sign}
C {gnd.sym} -120 590 0 0 {name=l40 lab=GND}
C {res.sym} 0 560 0 0 {name=rsrcp value=50}
C {lab_pin.sym} 0 530 0 0 {name=l41 sig_type=std_logic lab=sigp}
C {lab_pin.sym} 0 590 0 0 {name=l42 sig_type=std_logic lab=inp}
C {res.sym} 120 560 0 0 {name=rsrcn value=50}
C {lab_pin.sym} 120 530 0 0 {name=l43 sig_type=std_logic lab=sign}
C {lab_pin.sym} 120 590 0 0 {name=l44 sig_type=std_logic lab=inn}
C {capa.sym} 240 560 0 0 {name=cwirep1 value=25f}
C {lab_pin.sym} 240 530 0 0 {name=l45 sig_type=std_logic lab=outp}
C {gnd.sym} 240 590 0 0 {name=l46 lab=GND}
C {res.sym} -600 720 0 0 {name=rwirep value=30}
C {lab_pin.sym} -600 690 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 750 0 0 {name=l48 sig_type=std_logic lab=flashp}
C {capa.sym} -480 720 0 0 {name=cwirep2 value=25f}
C {lab_pin.sym} -480 690 0 0 {name=l49 sig_type=std_logic lab=flashp}
C {gnd.sym} -480 750 0 0 {name=l50 lab=GND}
C {capa.sym} -360 720 0 0 {name=cflashp value=200f}
C {lab_pin.sym} -360 690 0 0 {name=l51 sig_type=std_logic lab=flashp}
C {gnd.sym} -360 750 0 0 {name=l52 lab=GND}
C {capa.sym} -240 720 0 0 {name=cwiren1 value=25f}
C {lab_pin.sym} -240 690 0 0 {name=l53 sig_type=std_logic lab=outn}
C {gnd.sym} -240 750 0 0 {name=l54 lab=GND}
C {res.sym} -120 720 0 0 {name=rwiren value=30}
C {lab_pin.sym} -120 690 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 750 0 0 {name=l56 sig_type=std_logic lab=flashn}
C {capa.sym} 0 720 0 0 {name=cwiren2 value=25f}
C {lab_pin.sym} 0 690 0 0 {name=l57 sig_type=std_logic lab=flashn}
C {gnd.sym} 0 750 0 0 {name=l58 lab=GND}
C {capa.sym} 120 720 0 0 {name=cflashn value=200f}
C {lab_pin.sym} 120 690 0 0 {name=l59 sig_type=std_logic lab=flashn}
C {gnd.sym} 120 750 0 0 {name=l60 lab=GND}
C {code_shown.sym} -600 -300 0 0 {name=models only_toplevel=true value="tcleval(.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.control
op
print v(outp) v(outn) v(vcmref)
ac dec 20 1meg 10g
.endc
)"}
