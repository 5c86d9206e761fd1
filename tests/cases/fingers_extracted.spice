* two drawn devices and a keeper as Magic writes them, for tests/test_merge_fingers.py
.subckt pair OUT IN S VDD VSS
X0 OUT IN S VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X1 S IN OUT VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X2 OUT IN VDD VDD sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u
+ w=3u l=0.13u pre_layout=0
X3 VDD IN OUT VDD sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X4 OUT S VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X5 OUT S VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 OUT IN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 n1 VSS cap_cmim l=5u w=5u
Cw0 OUT IN 1.5e-16
Cw1 OUT VSS 2.25e-15
.ends pair
