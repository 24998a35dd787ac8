* pair, extracted by Magic
.subckt pair CS GP OUTP VSS
X0 OUTP GP CS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VSS GP VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 CS GP OUTP VSS sg13_lv_nmos ad=0.3p pd=2.5u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
C0 GP VSS 1.5e-15
C1 OUTP CS 0.4e-15
.ends pair
