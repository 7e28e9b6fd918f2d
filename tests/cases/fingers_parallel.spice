* three fingers of one device, one turned round, a finger of another length, a dummy
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.3p pd=2.6u
+ as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.6u w=1u l=0.5u pre_layout=0
X4 a b g vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X6 a vss cap_cmim w=7.2u l=7.2u
C0 a vss 1.5f
C1 a g 0.2f
.ends pair
