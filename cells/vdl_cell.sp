* vdl_cell: Vernier delay stage
.subckt vdl_cell IN OUT EN1 EN2 VDB VDD VSS
* first inverter, starved on the information edge
XP1 X   IN  VDD VDD sg13_lv_pmos w=1.8u l=0.13u        ; resets X when IN falls: with XN2 it sets the reset delay
XN1 X   IN  M   VSS sg13_lv_nmos w=1.5u l=0.13u        ; input switch, wide so that M follows X and XS stays saturated down to the trip of XP2
XS  M   VDB VSS VSS sg13_lv_nmos w=45u l=0.3u ng=45    ; starving device: 45 x the VDB diode, 0.45 mA at typical; W*L 13.5 um2
* second inverter
XP2 OUT X   VDD VDD sg13_lv_pmos w=3u l=0.13u          ; information edge of OUT; 2.5 x XN2 puts the trip high, so X need not fall far
XN2 OUT X   VSS VSS sg13_lv_nmos w=1.2u l=0.13u        ; reset edge of OUT
* load units, switched by EN1 and EN2
XC1 U1  X   U1  VSS sg13_lv_nmos w=0.6u l=0.735u ng=2  ; load unit 1: gate 0.44 um2 sets tau narrow (about 8.8 ps at typical); two fingers share the drain
XW1 U1  EN1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; switch of unit 1: R*C of a few ps keeps the two steps equal; shared drain keeps the off share small
XC2 U2  X   U2  VSS sg13_lv_nmos w=0.6u l=0.735u ng=2  ; load unit 2, identical to unit 1
XW2 U2  EN2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; switch of unit 2, identical to XW1
.ends vdl_cell
