* Finger test cell: dcell's multi-finger devices as the schematic writes them
.subckt fingers DN4 GN4 SN4 DN2 GN2 SN2 DP4 GP4 SP4 DP6 GP6 SP6 VDD VSS
XN4 DN4 GN4 SN4 VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
XN2 DN2 GN2 SN2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XP4 DP4 GP4 SP4 VDD sg13_lv_pmos w=12u l=0.13u ng=4 m=1
XP6 DP6 GP6 SP6 VDD sg13_lv_pmos w=18u l=0.5u ng=6 m=1
.ends
