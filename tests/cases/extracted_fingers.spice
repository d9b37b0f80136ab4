* three fingers of one device, one of them turned, two resistor units and a parasitic
.subckt cell a b g s vss
X0 a g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 a b vss rppd l=9u w=1u b=0
X4 a b vss rppd l=9u w=1u b=0
X5 b s cap_cmim l=4u w=4u
C0 a vss 1.5e-15
.ends cell
