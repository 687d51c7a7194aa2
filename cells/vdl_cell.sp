* vdl_cell: one stage of the Vernier delay line (IHP SG13G2, sg13_lv devices, VDD 1.2 V).
*
* Two inverters. The information edge is IN rising -> X falling -> OUT rising. The first
* inverter's pull-down is starved by XS at VDB, so X falls at the fixed current of XS into the
* capacitance of X; the reset edge (IN falling) is not starved.
*
* Load units (design review R1): each unit is a MOS capacitor with its gate on X; an NMOS switch
* grounds its source/drain. A unit that is on is inverted over the whole swing of X that sets
* the delay (X from VDD down to the trip of the second inverter), so it adds its full gate
* capacitance at every corner. A unit that is off floats on its channel side and adds only the
* series share of its junctions. EN1 = EN2 = VSS: fast cell; EN1 = VDD, EN2 = VSS: one unit on
* (tau narrow, about 8.8 ps at typical); EN1 = EN2 = VDD: both on (tau wide, about 17.6 ps at typical).
*
* Sizes were set by simulation of chains of cells, each line node loaded by the next cell, a tap
* buffer and wire (benches/blocks/vdl_tau.sp, benches/blocks/vdl_line.sp). The output load is
* mostly the next cell's input, so scaling the whole cell up gains little delay (25 to 50 x the
* diode current moved the fast cell only from 72 to 65 ps) and costs energy in proportion; XP1 and XN2
* trade the information delay against the reset delay.
.subckt vdl_cell IN OUT EN1 EN2 VDB VDD VSS
XP1 X   IN  VDD VDD sg13_lv_pmos w=1.8u l=0.13u        ; resets X when IN falls: with XN2 it sets the reset delay
XN1 X   IN  M   VSS sg13_lv_nmos w=1.5u l=0.13u        ; input switch, wide so that M follows X and XS stays saturated down to the trip of XP2
XS  M   VDB VSS VSS sg13_lv_nmos w=45u l=0.3u ng=45    ; starving device: 45 x the VDB diode, 0.45 mA at typical; W*L 13.5 um2
XP2 OUT X   VDD VDD sg13_lv_pmos w=3u l=0.13u          ; information edge of OUT; 2.5 x XN2 puts the trip high, so X need not fall far
XN2 OUT X   VSS VSS sg13_lv_nmos w=1.2u l=0.13u        ; reset edge of OUT
XC1 U1  X   U1  VSS sg13_lv_nmos w=0.6u l=0.735u ng=2  ; load unit 1: gate 0.44 um2 sets tau narrow (about 8.8 ps at typical); two fingers share the drain
XW1 U1  EN1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; switch of unit 1: R*C of a few ps keeps the two steps equal; shared drain keeps the off share small
XC2 U2  X   U2  VSS sg13_lv_nmos w=0.6u l=0.735u ng=2  ; load unit 2, identical to unit 1
XW2 U2  EN2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2   ; switch of unit 2, identical to XW1
.ends vdl_cell
