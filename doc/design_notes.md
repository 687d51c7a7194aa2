# Design notes

walnut-window converts the difference between VINP and VINN into the time between two rising edges
in a pseudo-differential current-starved VTC, measures that time with a 15-stage Vernier delay line
and 15 arbiters, and encodes the thermometer code of the arbiters into 4 bits. The source files keep
short labels and the reason for each device size beside the device. These notes give you the rest,
one section a file: how each block works and why it is built that way, how each bench drives its
block, what its records hold, and what each script and model computes.

## Cells

### cells/vtc.sp

The VTC holds two identical half-cells, the Vconst replica that sets VCONST from IBIAS, and the
stack replica that sets VDB for every starved delay stage. Each half-cell is the current-starved
cell of Macpherson ("A Time-Based 5GS/s CMOS Analog-to-Digital Converter", ch. 5.1). While CLKV is
low, the PMOS precharges node X to VDD, the clock NMOS is off, and two reset NMOS hold the inner
nodes A and S of the stack (input NMOS M3 over Vconst NMOS M4) at VSS. When CLKV rises, X falls at
the rate set by the starving stack and one inverter makes OUT rise. The discharge helper then pulls
X to VSS, which ends the stack current for the rest of the cycle.

The clock device sits at the top of the stack, with its drain on X, for two reasons. During
precharge the nodes below it are reset to VSS whatever the input is. Every cycle therefore starts
from the same state, and no input-dependent charge is shared into X when CLKV rises. A clock device
at the bottom would leave A and S precharged to VIN - VT. During the ramp the clock device is a
cascode. Because node A stays near VDD - VGS of the clock device while X swings, the current of M3
does not follow X (a straight ramp) and the input gate sees little Miller kickback from X. The VT
mismatch of the clock device reaches the input with a factor of only 0.01.

The input-referred offset of each device was found from a 10 mV gate step on half P (schematic,
typical):

| device | share of its VT step at the input |
|---|---|
| M3, input | 1 |
| output PMOS | 0.32 |
| output NMOS | 0.18 |
| M4, Vconst | 0.013 |
| every other device | below 0.01 |

The trip point of the output inverter is seen through the slope of X. The input-referred trip error
is the trip error divided by (VDD - trip) times gm/I, which is about one half. The output inverter
is therefore sized for matching rather than speed. Its large PMOS couples the precharge edge of X
into OUT (OUT rises above VDD, then falls slowly at slow). A reset NMOS on each OUT, driven by CLKV
inverted, pulls OUT low as soon as CLKV falls, which recovers the low phase of the line.

The input fingers are 0.62 um wide rather than 2.4 um / 4. Four 0.6 um fingers carry 4.4 % less
current than one 2.4 um finger at the same bias (narrow channel), which raised G by 4.6 % and d0 by
12 ps (vtc_inl, typical, schematic).

CLKVB resets OUT, A and S, and CLKVD clocks the stack one gate later, so that the resets are off
before the clock device conducts. With CLKV on both, X lost 0.45 V in the first 0.1 ns through the
clock device and the A reset (vtc_memory, fast_hot, schematic), a third of the swing that sets G.
Without the A and S resets, a 240 mV step moved the next vd = 0 sample by 19 mV (same bench) because
S settled only through M4. With the S reset alone 0.9 mV remained at slow, as the long channel of M3
then settled from its S end only. With both resets the shift is at most 0.02 mV at the five corners.

VCONST comes from IBIAS through a diode-connected copy of one M4 finger (same L). The saturation
current of M4 is therefore 4 x IBIAS per half (four fingers over one). IBIAS and the finger size
(parameters w4u and l4, 3 um by 3 um by default) are the knobs of the five-corner bias scan. At
IBIAS 20 uA the stack is on the plateau side (typical: VCONST 0.56 V, M4 in triode, DC stack current
33 uA at VREF with X at 0.8 V, gm/I of the stack 3.3 /V). Within one ramp the stack does not reach
its DC state. Because node S starts at VSS and carries about 0.25 pF, mostly the channel of M4 to
its decoupled gate, it rises only 0.06 V by the trip at IBIAS 20 uA and 0.14 V at 2 uA. The gain and
d0 of the VTC therefore move little with IBIAS (schematic, typical: 2.29 ps/mV at 2 uA, 2.00 at 20
uA, 1.89 at 60 uA), unlike the DC stack (gm/I 0.5 /V at 4 uA, 3.7 /V at 60 uA).

VDB biases every starved delay stage. A PMOS mirror feeds a diode-connected sg13_lv_nmos w=1u l=0.3u
(10 uA at typical), followed by an rppd and MOS-capacitor low-pass to the VDB port. The mirror input
carries two equal parts: a half-size copy of the stack of one half (clock device held on, input gate
at VRG) and half of IBIAS, copied at VCONST. The code gain is the VTC gain over tau. With the stack
copy alone, the VDB current fell at ss and hot and rose at ff, and tau with it (code gain 0.81 at
slow, 1.07 at typical, 1.10 at fast). With equal parts it was 0.86, 1.08 and 1.04, and 1.10 at
fast_hot (vtc_codegain, schematic, before the final trim), and the line is faster at slow. Because
tau moves only as I(VDB)^-0.5 (vdl_tau at 8, 10 and 12 uA, typical), a larger constant share gains
little (0.87 at slow with two parts in three). The rest of the spread is supply. At 1.08 V, G falls
22 % and tau rises 10 % at the same I(VDB), because the current of the delay cell is set partly by
its input switch, whose gate is at VDD.

VRG comes from an rppd divider below VREF, VRG = VREF Rb / (Rt + Rb). With rppd w=0.5u (about 520
ohm per um), Rt (l=48u, 25 kohm) and Rb (l=288u, 150 kohm) give VRG = 0.600 V at VREF 0.7 V and draw
4 uA from VREF. To move VRG, change the two lengths. Their sum sets the current and their ratio the
voltage.

Matched devices are drawn finger by finger (layout/vtc.py), and each finger is its own instance in
the netlist, so that each one gets a separate mismatch draw.

### cells/vdl_cell.sp

The delay stage is two inverters. The information edge is IN rising, then X falling, then OUT
rising. The pull-down of the first inverter is starved by XS at VDB, and X falls at the fixed
current of XS into the capacitance of X. The reset edge (IN falling) is not starved.

Two load units set the Vernier step (Design review, R1). Each unit is a MOS capacitor with its gate
on X, and an NMOS switch grounds its source and drain. A unit that is on is inverted over the whole
swing of X that sets the delay (X from VDD down to the trip of the second inverter). It therefore
adds its full gate capacitance at every corner. A unit that is off floats on its channel side and
adds only the series share of its junctions.

| EN1 | EN2 | state | step at typical |
|---|---|---|---|
| VSS | VSS | fast cell, no unit on | |
| VDD | VSS | one unit on | tau narrow, about 8.8 ps |
| VDD | VDD | both units on | tau wide, about 17.6 ps |

The sizes were set by simulating chains of cells, each line node loaded by the next cell, a tap
buffer and wire (vdl_tau and vdl_line benches). Because the output load is mostly the input of the
next cell, scaling the whole cell up gains little delay and costs energy in proportion. Scaling it
from 25 to 50 times the diode current moved the fast cell only from 72 to 65 ps. XP1 and XN2 trade
the information delay against the reset delay.

### cells/vdl.sp

OUTP drives the offset cell of the P side and 14 slow cells, and OUTN drives the offset cell of the
N side and 14 fast cells. Tap k (k = 1 to 15) is taken after the offset cell and k-1 step cells. At
tap k the P edge therefore arrives dt + (8-k) tau before the N edge. That is +7 tau at tap 1, 0 at
tap 8 and -7 tau at tap 15. The information edges rise at every tap, and the low phase resets the
line behind them.

| side | step cells | EN1 | EN2 |
|---|---|---|---|
| P (slow) | two units on in the wide window, one in the narrow window | VDD | ENW |
| N (fast) | both units present and off | VSS | VSS |

ENW is NOT NARROW. It is static and drives 14 step-cell switches and 14 unit switches of the offset
cell. Every line node sees one cell input and one buffer input, which is why a dummy cell ends each
side.

The wire loads are estimates and stand until extraction. Each line node carries 0.5 fF (cell to next
cell and its buffer, abutted), and each tap carries 1 fF (buffer to arbiter input, about 5 um of
Metal2 at 0.2 fF/um).

The offset cell is the vdl_cell circuit at twice its width (two input switches, a starving device of
two, 28 load units on X), followed by two inverters. The N side has all 28 units on in the wide
window and 14 in the narrow one. The P side carries the same units with their switches off (design
review, R5). The doubled cell runs its switches and starving device at the current density of the
step cell, and the offset therefore follows tau over the corners. A single wider switch at the
current of the step cell (XS then saturated, the XS of the step cells not) put the offset at 5.9 tau
at slow_cold and 7.9 tau at fast_hot (wide, vdl_centre bench, schematic). Doubling cuts by sqrt(2)
the threshold mismatch of XN1 and XS, which set most of the delay mismatch of the line at tap 1. It
loads the VTC output with two vdl_cell switch gates instead of one.

The buffer gives P1 and N1 the same sharp edge. X of the N side falls 5 to 8 times slower than on
the P side, and passed on, that slope made the first step 4 to 8 ps short. The line alone wants
units 2.9 % (both windows) and 2.2 % (wide only) longer than the 0.735 um of the step cell, because
a unit of a step cell also slows its output edge and so the next slow cell, which the buffer stops
here. With them, t(N8) - t(P8) at dt = 0 is -0.34 ps (wide) and +0.27 ps (narrow) at typical, with
tau 17.5 and 8.8 ps (vdl_line, schematic). The offset spans 6.99 to 7.46 tau (wide) and 6.94 to 7.20
tau (narrow) over the five corners, highest at fast_hot and slow (vdl_centre).

The whole converter then read its 7-to-8 transition at -1.4 mV (typical) and -3.9 mV (slow_cold) in
the wide window, and at -2.1 mV at both in the narrow window (offset bench, drawn VTC). That is the
share of the rest of the converter. The units that both windows use (XCA) are therefore shortened
from 0.756 um to 0.71 um, which moves both windows by about the same time. The transition then read
+0.8 mV (typical) and -1.7 mV (slow_cold) wide, and +0.2 and +0.1 mV narrow (offset bench, and a
copy of it with NARROW high run by hand, drawn VTC).

XP1 resets X with its 28 load units within the low phase of CLKV at slow (memory bench). At the
width of a single vdl_cell, X was still 0.2 to 0.5 V short of VDD at the next CLK rise there, by an
amount that followed the previous sample.

The tap buffer keeps the load of the arbiter off the line. A NAND-latch arbiter loads its later
input less than its earlier one, which on bare line nodes made the steps about 7 ps longer where the
P edge leads. The NMOS of the first inverter carries the information edge and therefore takes the
larger share of the input area for its threshold mismatch.

### cells/arbiter.sp

The arbiter is a rising-edge NAND SR latch followed by a StrongARM sense-amplifier flip-flop with a
NAND SR output latch. T is 1 when A rises first (A is tap Pk, B is tap Nk).

The latch computes QA = NAND(A, QB) and QB = NAND(B, QA). With both inputs low, QA = QB = 1. The
input that rises first pulls its own output low and holds the other side high, and the decision is
lost when the leading input falls. In each NAND the input device sits at the output and the feedback
device at VSS. The source of the input device thus rests at VSS whichever side wins.

A tie reads T = 1. The feedback NMOS of the A side is 2 % wider than that of the B side. QA
therefore falls a little faster and QB is a little more loaded (offset +0.4 ps at typical). A and B
drive identical gates (XNA and XPA against XNB and XPB), and the taps see equal capacitance. Near a
tie the latch regenerates slowly, with both outputs near 0.58 V and little overdrive at a VT of 0.5
V. A 1 ps split takes 150 to 190 ps to full swing at typical. The sense amplifier reads the partly
resolved latch, and a 1 ps split still reads right with the later tap 25 ps before CLKS rises
(arb_split bench).

The sense amplifier precharges SL and SR high while CLKS is low and evaluates while CLKS is high. QB
high (A won) discharges the SL side, and SL low sets T = 1 in the output latch, which holds T
through precharge. Once SL or SR is low it stays low until CLKS falls, whatever the latch does (the
taps fall after CLKS rises). Because the inputs of the sense amplifier are nearly full swing, its
offset does not matter. Its sizes trade the settling of T after CLKS (the budget of the slow corner)
against the CLKS load of about 5 fF per arbiter. The output latch has no reset, and a bench starts
it with .ic on T.

### cells/clkgen.sp

The clock generator makes CLKV, the clock of the VTC, and CLKS, the clock of the 15 sense
amplifiers. CLKV rises two gates after CLK rises and falls once the last taps of the line have
fired. CLKS is self-timed from the last taps. It rises a fixed delay after the first of P15 and N15
rises. The latest tie of any arbiter is the tie at arbiter 15, where that first tap is also the
later one, so the setup of the sense amplifiers is that delay at every corner and input, whatever
the latency of the line.

The tap latch computes SB = NOT((P15 or N15) and (EN or (S and CLKVB))) with EN = ARM and CLKV. It
is set by the first last tap while armed and held while CLKV is low and a last tap is high. It is
cleared once both last taps are low or CLKV rises. It is therefore low at DC, where CLK is low and
the line is at rest. Each last tap drives one NMOS and two PMOS, one at each place of the two
mirrored PMOS stacks, and P15 and N15 see equal loads (Design review, R8).

The setup delay is an RC of the rppd resistor of the kit and the gates of the CLKS driver, with one
gate before it and one after it. The delay of the RC moves less over the corners than the delay of a
gate. The RC drives the CLKS driver directly, because each stage between them would cost about 100
ps at slow.

ARM = NOT((P15 or N15) and (ARMB or CLKVB)) is set once both last taps are low and cleared when CLKV
falls. It allows one CLKS per conversion, because the taps of a conversion may still be high at the
next CLK rise (the slow line resets last at tap 15).

FIRED = (S and EN) or (CLK and (FIRED or not ENDED)) takes SB ahead of the RC. Because the taps of
arbiter 1 fall about 1 ns after CLKV at slow and 0.3 ns at fast, CLKV may fall before CLKS rises,
and the line starts its reset earlier. S and EN ends as CLKV falls (through ENB), and FIRED lets go
then if CLK is already low.

The recovery gate (Design review, K1) computes ENDED = FIREDD or S or (ARM and CLKVB) or (ENDED and
CLK). ENDED is low while CLK is low and CLKV is high with no tap latched, that is, while a
conversion waits for its taps. It is high once the conversion fired, or with an armed line at rest,
which makes it high at DC, where its hold is open. A conversion that never fired (a last tap that
never fell, leaving ARM unset) reaches the next CLK rise with ENDED low. FIRED then holds CLKV low
for that whole period. After this full precharge the line is at rest and ARM is set.

The hold timer keeps CLKV high after CLK falls. XH falls at twice the current of the VDB diode and
holds CLKV high until FIRED ends it, which FIRED does first at 45 % duty and every corner. Because
FIRED grounds XH, CLKV cannot return once FIRED lets go. The hold does not latch CLKV at DC, where a
latch would close a loop through the VTC and the line. Where the timer is shorter than the low time
of CLK (not at slow), it also ends a conversion whose taps never arrive.

CLKV = not FIRED and (CLK or (timer running and CLKV)).

### cells/tadc.sp

The top level joins the four cells. The bench clock CLK enters the clock generator, which makes CLKV
and CLKS. IBIAS enters the Vconst replica of the VTC, which makes VCONST, and the stack replica of
the VTC makes VDB for every starved delay stage (the delay line and the hold timer of the clock
generator). VINP and VINN enter the VTC, whose outputs OUTP and OUTN drive the Vernier line (NARROW
halves the step). The taps P1 to P15 and N1 to N15 drive 15 arbiters clocked by CLKS, whose outputs
T1 to T15 form the thermometer code (T_k = 1 when the P edge led at tap k). The encoder
(rtl/encoder.sv) is logic and lies outside this netlist. The benches co-simulate it.

| port | direction | function |
|---|---|---|
| CLK | in | bench clock, 250 MHz |
| VINP, VINN | in | differential input around VREF |
| VREF | in | reference, 0.7 V |
| IBIAS | in | bias current, 20 uA |
| NARROW | in | high for the narrow window |
| T1 to T15 | out | thermometer code to the encoder |
| VDD, VSS | supply | 1.2 V |

The wire loads between the blocks are estimates for a compact floorplan (about 0.2 fF per um of
Metal2 or Metal3 over substrate). They are marked as estimated wire loads and stand until
extraction.

## Encoder

### rtl/encoder.sv

The encoder turns the thermometer code of the arbiters into the 4-bit output.

| port | direction | function |
|---|---|---|
| clk | in | converter clock CLK |
| rst_n | in | synchronous reset, active low: d reads 0 in reset and for one clk rise after it |
| t[14:0] | in | arbiter outputs, t[k-1] is arbiter k, 1 when the P edge led |
| d[3:0] | out | output code |

Stage 1 registers t on the rising edge of clk. The output latches of the arbiters hold T from their
decision after a CLKS rise until the next CLKS rise. This register is the only place where the
analog timing meets the logic. Stage 2 corrects single bubbles with a 3-input majority over each tap
and its two neighbours, counts the ones and registers the count into d. The ends take 1 below tap 1
and 0 above tap 15, the values an ideal thermometer has there. d takes the count on the clk rise
after the one that samples t.

The stage-1 register has no reset. A reset gate in front of it took 0.13 ns of the 0.30 ns that the
arbiters leave before the sampling edge at the slow Liberty corner, and the flow's setup slack was
-0.07 ns with it and +0.06 ns without it (flow/encoder.sh). Instead a one-bit register (running)
follows rst_n, and d stays 0 until t_q has been sampled out of reset, so an unknown t during reset
never reaches d. The outputs are the same, cycle for cycle, as with a reset on both registers.

### rtl/encoder_cosim.sv

The wrapper presents the encoder to the d_cosim code model of ngspice (a Verilator shared library).
Because d_cosim orders ports as Verilator does, the encoder gets one input vector and one output
vector, vin = {rst_n, clk, t[14:0]} (17 bits) and d[3:0].

## Converter benches

Every converter bench includes the bench environment and runs the whole converter on transistors
with the encoder co-simulated. The benches run with reltol 1e-3, which balances accuracy against CPU
time, and with trtol 1. The XSPICE bridges of the encoder make ngspice use trtol 1 in any case, and
the decks set it explicitly, as every deck that measures time does. Without XSPICE devices ngspice
uses trtol 7, which moved tap splits by up to 19 ps in the block benches. The corner benches shunt
every node with 10 Gohm to VSS (rshunt 1e10). The unit nodes behind off switches have no DC path,
and without the shunt the operating point fails at slow_cold.

A bench that changes its input during the run sets stops before the CLK rises and checks at each
stop that the transient stopped exactly there. An interrupted run would put the schedule out of
step. The bench then writes a line saying so into its record, which makes the figures fail.

### benches/tb/tadc_env.inc

Every converter bench includes this environment. Every signal reaches the IP through a real source
impedance with real edges:

| signal | source |
|---|---|
| VDD | 0.5 ohm |
| CLK | 50 ohm, 50 ps edges |
| VREF | 100 ohm |
| VINP, VINN | 1 kohm each, the output resistance of the sensing network |
| NARROW | 1 kohm |
| IBIAS | current source with 10 Mohm in parallel |

The encoder (rtl/encoder.sv) runs through d_cosim from the Verilator library that `make cosim`
builds, and each bridge has an explicit 10 ps delay. Its reset rst_n is low over the first two CLK
rises.

The deck that includes the environment sets these parameters:

| parameter | meaning |
|---|---|
| tper | clock period |
| tck0 | first CLK rise |
| ibias | bench current IBIAS |
| narrow | initial value of the NARROW pin, 0 or 1 |
| clk_duty | high time over period at the 50 % points, 0.5 by default |
| clk_edge | 0 to 100 % edge time of the clock source, 50 ps by default |

You may set clk_duty and clk_edge in a deck after its .include of the environment, because the last
.param wins. The deck drives the inputs on nodes vdp_s and vdn_s, the differential halves above the
common mode vcm (VINP = vcm + v(vdp_s, vcm)), with sources named Vdp and Vdn (`Vdp vdp_s vcm dc 0`)
that its control block alters.

### benches/convert.sp

The convert bench runs the whole converter on transistors with DC inputs at the centres of codes 5,
7, 8 and 10 in both windows, two conversions per input. The input centre of code c is vd = (c - 7.5)
LSB, with an LSB of 10 mV wide and 5 mV narrow. The wide window goes first. NARROW is then raised
for the narrow window, with one settling conversion between the two. Conversions 0 and 1 span the
encoder reset and write no record.

The control block sets the input of each conversion at a stop 0.8 ns before its CLK rise and reads
the code of the encoder three stops later (two register stages). It writes samples.txt with one
record a conversion, `narrow vd_V code`, where the code is -1 if a bit was unknown.
`tools/adc_figures.py convert` turns the record into code_error_max.

### benches/convert_fast.sp

The convert_fast bench runs the whole converter at 500 MS/s (the stretch row) in the wide window,
with one conversion at the centre of each code after two start conversions. The clock period is 2
ns. Each input is set at a stop 0.4 ns before its CLK rise, after the VTC edges of the previous
conversion, and its code is read three stops later. The record samples.txt holds `narrow vd_V code`
for each conversion, and `tools/adc_figures.py fast` counts the conversions whose code is wrong.

### benches/gain.sp

The gain bench finds the code gain of both windows from the 3-to-4 and 11-to-12 transitions,
bisected in one transient. The transition from code k-1 to k is where arbiter k flips. Below it
arbiters 1 to k-1 read 1 and above it arbiters k+1 to 15 read 0, and the majority of the encoder
leaves T_k as it is. T4 and T12 are therefore read directly, at a stop 60 ps before the next CLK
rise, where the encoder registers them. The read is this late because at slow the sense amplifiers
settle only about 0.4 ns after CLKS. Each input is set at another stop, 0.8 ns before its CLK rise.

The two searches of a window take turns. The input of a conversion then depends on the result read
one conversion earlier still, and one step costs one conversion. The wide window goes first. NARROW
is then raised and held for two settling conversions before the narrow searches. Each search starts
from a bracket that holds its transition for any code gain from 0.45 to 2.7 of ideal and halves it
eight times, to 0.29 mV wide and 0.15 mV narrow. A search that never moved one end of its bracket
did not find the transition inside it and writes no record, and the figures then fail.

The record transitions.txt holds `narrow k vd_V`. `tools/adc_figures.py gain` makes the code gain of
each window (codes per volt, the slope of the line through its two transitions) and their ratio.

### benches/memory.sp

The memory bench measures how far a large previous sample moves the mid-scale transition. After two
start conversions at vd = 0, it runs pairs of a previous sample (+120 or -120 mV) and a test
conversion (-2 or +2 mV), each input set at a stop 0.8 ns before its CLK rise. For each test
conversion it measures the split t(N8) - t(P8) at VDD/2. Arbiter 8 decides on that split, and its
zero crossing is the 7-to-8 transition less the offset of the arbiter, which no previous sample
moves.

The record splits.txt holds `prev_V vd_V split_s`, or `edge_missing` in place of the split. Because
a failed measure keeps its old value, the deck checks both edges before it writes a split.
`tools/adc_figures.py memory` makes shift_lsb, the shift of the transition between a previous sample
above and one below mid-scale, in wide LSB.

### benches/offset.sp

The offset bench finds the mid-scale offset of the whole converter in the wide window, one mismatch
sample per run (signoff sets the mismatch seed of each run). The 7-to-8 code transition is where
arbiter 8 flips. Arbiters 1 to 7 read 1 and arbiters 9 to 15 read 0 there, and the majority of the
encoder leaves T8 as it is. T8 is read directly at the stop 0.3 ns before the next CLK rise, when
the sense amplifier has decided, and one bisection step costs one conversion. Three conversions at
vd = 0 start the circuit (reset, first edges). Eight steps then halve the bracket of -40 to +40 mV
to 0.31 mV. A search that never moved one end of its bracket writes no record, and the figure then
fails.

The record transitions.txt holds `k vd_V` with k = 8, and `tools/adc_figures.py offset` prints
midscale_mv.

The bench shunts every node with 1 Gohm (rshunt 1e9), not the 10 Gohm of the corner benches. With 10
Gohm two mismatch samples found no operating point. The bench runs at typical only.

### benches/power.sp

The power bench runs the whole converter at 250 MS/s in the wide window with a -1 dBFS tone near
fs/10. The input is a sine of 0.891 x 80 mV differential at 25 MHz through the 1 kohm source
resistances. The average VDD current over 40 converting cycles after two start-up cycles gives
analog_mw = VDD x I_avg. It covers all analog blocks and the bench current IBIAS, which flows from
VDD. The VREF source feeds only the divider of the stack replica (about 4 uA at 0.7 V, 3 uW, not
from VDD) and is not counted.

### benches/ramp_narrow.sp

The ramp_narrow bench checks the codes of the narrow window and their order in one transient. NARROW
is high from the start. Conversions 0 and 1 span the encoder reset, with the input at the start of
the ramp. Conversions 2 to 71 ramp the input from -60 mV to +60 mV in 70 equal steps of 1.74 mV
(0.35 narrow LSB). The last codes are read three stops later. The record samples.txt holds `vd_V
code` for each ramp conversion, and `tools/adc_figures.py codes` makes missing_codes and
order_errors.

### benches/ramp_wide.sp

The ramp_wide bench checks the codes of the wide window and locates its 15 transitions in one
transient. Conversions 0 and 1 span the encoder reset, with the input at the start of the ramp.
Conversions 2 to 71 ramp the input from -120 mV to +120 mV in 70 equal steps of 3.48 mV (0.35 LSB).
Three more conversions hold the last input while the last ramp codes come out of the encoder.

Each of the 15 transitions is then bisected three times inside its ramp bracket, one conversion a
step. Because the 15 transitions take turns, the code of each step, read three stops later, is known
before the next turn of that transition. The transition is the middle of its final bracket, which
resolves it to 0.044 LSB. A transition that the ramp never shows has no bracket and no record, and
the figures then fail.

The bench writes two records. samples.txt holds `vd_V code` for each ramp conversion, and
transitions.txt holds `k vd_V` for k = 1 to 15, the input where the code steps from k-1 to k.
`tools/adc_figures.py ramp` makes the figures.

### benches/timing.sp

The timing bench measures the clock margins of the whole converter in the wide window. Its schedule
runs large steps of ±120 mV first, then two probes near the 14-to-15 transition (conversions 5 and
6, 10 mV apart), then five conversions aimed at a split t(N15) - t(P15) of ±1.2 ps or 0 (mode 1).
Each aimed input comes from a straight line through the measured splits of two earlier conversions
(sch_ia and sch_ib). A split is known two stops after the conversion that made it. Two aimed splits
near each other differ by little more than the memory scatter (0.77 and 0.70 ps at fast). Their
slope is therefore checked against the slope of the two probes and replaced by it when the two
differ by more than a factor of 2.

After the run the bench measures the edges of every conversion and writes timing.txt, one row a
conversion (see the section on tools/timing_figures.py for its columns). A tap or latch output is
busy while a tap is above 10 % or a latch output below 90 % of VDD. A missing edge is written as -1
and counted as a problem.

### benches/vtc_inl.sp

The vtc_inl bench measures the differential delay of the VTC against the differential input at 17
points over ±80 mV in one transient. CLKV comes from a pulse source through two sg13_lv inverters on
a bench supply. VINP and VINN (VREF ± vd/2) are stepped by PWL sources behind 1 kohm, 2.0 ns after
each CLKV rise, when both OUT edges of that point are done. Each point therefore settles for 2.0 ns
before its CLKV rise, which covers the settling of the channel charge of the input device through
the Vconst device (0.24 ns at 20 uA). IBIAS comes from a current source with 10 Mohm in parallel,
and VREF from 0.7 V behind 100 ohm. Each half is loaded by a vdl_cell (offset-cell position, load
switches off) and a second one. VDB is loaded by an estimate of the starving gates of the line and
clkgen.

The bench writes vtc_dt.txt, one line `vd_mV dt_ps` a point, with dt = t(OUTN rise) - t(OUTP rise)
at VDD/2. `tools/vtc_inl.py` turns it into inl_pct. The deck also prints these figures:

| figure | meaning |
|---|---|
| gain_ps_per_mv | end-point gain |
| d0_ns | CLKV rise to the mean OUT rise at vd = 0, both at VDD/2 |
| power_mw | power of the block from VDD, IBIAS included (the 4 uA of the VRG divider come from VREF) |
| vconst_v, vdb_v | bias voltages |
| vdb_probe_ua | current of the VDB convention device (w=1u l=0.3u at VDD/2), about 10 uA |
| recovery_ns | CLKV fall to OUT fall |
| x_precharge_v | X at the next CLKV rise |
| missing_edges | points with an edge outside its cycle |

## Block benches

The block benches run through tools/blocksim.py at one corner each, and most print their figures as
`name = value` lines.

### benches/blocks/arb_offset.sp

The arb_offset bench finds the input-referred time offset of 15 arbiters by bisection inside one
transient. Each arbiter has two separate taps, sg13_lv inverters loaded by the arbiter, the input
devices of the next delay cell and wire. The bench devices carry no mismatch (mm_ok=0). The sources
are 50 ps ramps. A rises at 1.7 + 4n ns (50 %), and B rises s ps earlier, with s set each cycle
through the DC source VCBk. The split s = t_A - t_B follows a bisection. T = 1 (A won) makes s grow
by the step and T = 0 makes it shrink. The step starts at 4 ps and halves each cycle (8 steps). The
offset is the split at which T flips, and a positive offset means that a tie reads 1.

CLKS comes from the clock generator, whose last taps are one tap-like buffer rising 2.9 ns after
each CLK rise, and CLKS follows it by the setup delay of the clock generator. The VTC, with its
inputs at VREF and IBIAS 20 uA, makes VDB for the hold timer and loads CLKV. T is read 60 ps before
the next CLK rise (the register time of the encoder), and the taps fall 3.95 ns into each cycle. Run
with mismatch samples, the spread of offset_ps_k over k and samples is the offset sigma of the
arbiter.

### benches/blocks/arb_split.sp

The arb_split bench runs 15 arbiters on one clock generator and measures their splits between rising
taps, the tie, hold, setup, resolve time and power. In cycles n = 0 to 4, CLK rises at 0.5 + 4n ns
(50 %). CLKS rises the setup delay of the clock generator (0.2 to 0.4 ns) after the last-tap source,
which rises at 3.4 + 4n ns. A split is s = t_A - t_B at the sources (the taps repeat it), and T = 1
means that A won. Each tap is an inverter, like the output stage of a delay cell, loaded by the
arbiter, the input devices of the next delay cell and wire. The bench devices carry no mismatch
(mm_ok=0), and the bench prints the 10 to 90 % rise of a tap as tap_rise_ps.

| arbiters | case | drive |
|---|---|---|
| 1 to 8 | split of 0, 0.2, 0.4, 0.6, 0.8, 1, 2 and 5 ps | s = -abs(s) in even cycles and +abs(s) in odd ones, taps rising 1.2 ns after CLK rises and falling 3.95 ns into each cycle (after CLKS at every corner), read in cycles 1 (+abs(s)) and 2 (-abs(s)) |
| 9 to 12 | hold of -50, -25, 0 and 50 ps | the leading tap (B in cycle 2, A in cycle 3) leads by 100 ps and falls h ps after CLKS rises, the other 100 ps later |
| 13 to 15 | setup of 100, 50 and 25 ps | a 1 ps split (+1 ps in cycle 2, -1 ps in cycle 3) whose later tap rises d ps before CLKS rises, both taps falling 0.3 ns after CLKS (at most 3.95 ns into the cycle) |

The hold and setup arbiters are set for cycles 2 and 3 from the CLKS rise and the tap delays
measured in cycle 1, so that they hold at every corner. T is read at the register time of the
encoder (the next CLK rise) and must stay at its value from 0.1 ns before that to the next CLKS
rise.

The deck prints T for each split with the offset bracket, then t_errors, the count of arbiters whose
T is not at its value from 0.1 ns before the register time to the next CLKS rise, and
t_settle_max_ps, the latest last crossing of T after a CLKS rise over the arbiters whose T toggles
every cycle. It also prints the hold and setup results, the latch resolve time (from the 50 %
crossing of the later tap to |QA - QB| = VDD/2 and 0.8 VDD), the tap edge and delays, the tap
loading (winner against loser and A against B at arbiter 8), the delay from CLKS to T and the power
of the 15 arbiters from their separate supply.

### benches/blocks/clkgen_t.sp

The clkgen_t bench runs the clock generator with its loads and its last taps from sources. The VTC,
with its inputs at VREF, loads CLKV. Fifteen arbiters load CLKS, their A inputs rising 1.2 ns after
CLK. P15 and N15 come from sources through tap-like inverters. They rise tap_ns after each CLK rise
(P15 split_ps earlier) and stay high 3 ns, into the next cycle, as the last taps of the slow line
do. The figures come from the third cycle: the rise delay of CLKV, the setup that CLKS gives the
later last tap, the fall of CLKV after the rise of CLKS, the edges, and the power of the supply of
the clock generator.

### benches/blocks/clkgen_miss.sp

The clkgen_miss bench checks the recovery after a missed conversion. The last taps of the conversion
at 4.5 ns stay high until 14 ns, through the conversion at 8.5 ns, as when an input brings tap 15
ahead of the reset of the conversion before (Design review, K1). The bench expects no CLKS in the
missed conversion, a forced fall of CLKV after the CLK rise at 12.5 ns with CLKV low until the next
CLK rise, and a normal conversion after that precharge. The edges are read only where the levels
show them, since a failed .meas stops the run.

### benches/blocks/cpu_cycles.sp

The cpu_cycles bench runs ten free-running conversions of the whole converter at vd = +5 mV, with no
stops, to measure the CPU time per conversion (tools/cpu_per_conversion.py). It uses the same bench
environment, solver options and saved nodes as the converter benches.

### benches/blocks/vdl_centre.sp

The vdl_centre bench measures the tap-8 split of the line at dt = 0 in both windows, for centring
the offset cells. It holds one line in each window, driven as in vdl_line, with only arbiter 8 (the
tap buffers keep the load of the arbiters off the line nodes). The splits are taken on the first
rising edge after the operating point, which keeps a run short. On the third cycle (vdl_line) they
differ by about 0.3 ps at typical. The bench prints the zeros, the offsets in units of tau, and tau
in ps.

### benches/blocks/vdl_line.sp

The vdl_line bench runs the whole Vernier line at dt = 0 in both windows. It holds two vdl
instances, one in each window (NARROW = VSS for wide, NARROW = VDD for narrow), each with its own
bench VDB. The bench VDB follows the convention of 10 uA into the diode w=1u l=0.3u with 10 Mohm in
parallel, then the output network of the VDB of the VTC (rppd and MOS capacitor). OUTP and OUTN come
from identical inverter chains on one clock, ending in a 2u/1u inverter, which makes dt = 0. Every
tap pair drives an arbiter (A = Pk, B = Nk). With CLKS held low, the sense amplifiers stay in
precharge and only the latches switch. Times are taken at VDD/2 on the third cycle.

| figure (W = wide or narrow) | meaning |
|---|---|
| W_dtK | t(N_K) - t(P_K), ideally (8-K) tau |
| W_offset | W_dt1 |
| W_tau | (W_dt1 - W_dt15) / 14 |
| W_step_err | largest abs(W_dtK - W_dt(K+1) - W_tau) |
| W_zero | W_dt8 |
| W_latency_p, W_latency_n | t(P15) - t(OUTP) and t(N15) - t(OUTN) on the rising edge |
| W_reset_p, W_reset_n | the same on the falling edge |
| W_low_p, W_low_n | width of the low phase at P15 and N15 (input low for 1.5 ns) |
| W_power | supply power of the line from a separate source over the second cycle, 4 ns period |

The bench shunts every node with 10 Gohm, as the converter benches do. The channel nodes of the off
units have no DC path, and without the shunt the operating point failed at ss, 1.32 V, -40 C.

### benches/blocks/vdl_mm.sp

The vdl_mm bench measures the tap splits of the wide line at dt = 0, one mismatch sample per run.
Because the bench devices carry no mismatch (mm_ok=0), the spread of dt1, dt8 and dt15 over the
samples is that of the line itself, tap buffers included. dt1 holds the offset cells, and dt8 adds
seven pairs of step cells. Only arbiter 8 is present, and the tap buffers keep the load of the
arbiters off the line nodes. The splits are taken on the first rising edge after the operating
point, which keeps a sample short. On the third cycle (vdl_line) the split differs by about 0.3 ps.

### benches/blocks/vdl_ofs_sens.sp

The vdl_ofs_sens bench finds the sensitivity of the tap-1 split to each device of the offset cells
and the tap-1 buffers. It holds the offset cells of the wide line with the first step cells, tap
buffers 1 and 2 and arbiter 1. One device at a time gets 10 mV more threshold (delvto) or 1 % more
mobility (factuo), and the change of dt1 = t(N1) - t(P1) is printed in ps. Multiplied by the
mismatch sigma of that device in the kit, it is the share of the device in the delay sigma of the
line at tap 1.

### benches/blocks/vdl_tau.sp

The vdl_tau bench measures one vdl_cell in its three states (0, 1 and 2 load units on) and gives the
delays, tau_wide and tau_narrow. It holds three identical chains on one clock. Each chain is an
inverter driver, two cells (the previous stages), the cell under test, a cell as the next stage and
one more cell. As in the line, every line node carries 0.5 fF of estimated wire load and a tap
buffer (vdl_tap) that drives an arbiter input (A, with B and CLKS held low) and 1 fF of estimated
wire load.

| chain | EN1 | EN2 | state |
|---|---|---|---|
| X0 | VSS | VSS | fast |
| X1 | VDD | VSS | one unit |
| X2 | VDD | VDD | two units |

The previous and next stages are in the same state as the cell under test, as in the line. Each
delay is thus the delay per stage of a chain of such cells, since the slower output edge of a slow
cell also slows the next slow cell. VDB is the bench VDB of the convention (10 uA into the diode
w=1u l=0.3u, 10 Mohm in parallel) with the output network of the VDB of the VTC (rppd and MOS
capacitor). Delays are taken at VDD/2 on the third cycle. Each cell under test has a separate supply
source, which gives its energy per cycle (cell only).

### benches/blocks/vtc_codegain.sp

The vtc_codegain bench measures the VTC gain, tau from the VDB of the VTC itself, and their ratio,
the code gain. The VTC is driven as in vtc_inl (CLKV from two inverters, inputs behind 1 kohm, each
output loaded by two vdl_cells) and makes VDB for three chains of vdl_cells in the three states
(fast, one unit, two units). As in vdl_tau, each line node carries a tap buffer, an arbiter input
and estimated wire. tau_wide and tau_narrow are the extra delay of one slow cell on the third cycle
of the chain. The VTC converts 0, -60, +60, -30 and +30 mV. G_wide comes from the ±60 mV cycles and
G_narrow from the ±30 mV cycles. The code gain is G x LSB / tau (LSB 10 and 5 mV), ideally 1.

The bench runs up to five cases: the corner as given, then VDD x0.9 and x1.1, and VREF +20 and -20
mV (the datasheet points, which at typical are 1.08 and 1.32 V). You limit the count with the
parameter ncase (blocksim --param ncase=1). The bench reads lower than the gain bench of the
converter, 1.015 against 1.045 at typical and 0.80 against 0.90 at slow (wide, same circuit,
schematic).

### benches/blocks/vtc_memory.sp

The vtc_memory bench measures how much of the previous sample the VTC remembers at vd = 0. CLKV
comes from a pulse source through two sg13_lv inverters, high 2.8 ns of 4 ns and rising 0.1 ns after
the CLK rise it stands for, as the clock generator makes it. VINP and VINN (VREF ± vd/2) come
through 1 kohm with 50 ps edges, each sample set 0.8 ns before its CLK rise. Each output drives a
vdl_cell and a second one, and VDB carries the starving gates of the line as in vtc_inl.

The cycles are +120, +120, 0 (dt_pos), -120, -120, 0 (dt_neg), +40, 0 and -40 mV. The gain comes
from the +40 and -40 mV cycles, and dt = t(OUTN rise) - t(OUTP rise) at VDD/2. The memory, the
difference of dt_pos and dt_neg, is printed in ps and referred to the input in mV.

### benches/blocks/vtc_offset.sp

The vtc_offset bench finds the mid-scale offset of the VTC referred to the input, one mismatch
sample per run. It uses the drive and loads of vtc_inl. After two warm-up cycles at vd = 0 it
converts 0, -20, +20 and 0 mV, each applied 2.0 ns after the previous CLKV rise. The offset is
offset_mv = -dt(0) / G, with G from the ±20 mV points and dt(0) the mean of the two points at 0.

### benches/blocks/vtc_range.sp

The vtc_range bench checks the VTC over the range of the 1.5 times ramp at the corners, vd = -120 to
+120 mV in 40 mV steps. It uses the drive and loads of vtc_inl. After two warm-up cycles at -120 mV
it converts 7 points, each applied 2.0 ns after the previous CLKV rise. It prints the latest OUT
rise after the CLKV rise (both halves, all points), the count of missing OUT edges, and the
end-point gain over ±120 mV.

### benches/blocks/vtc_stack.sp

The vtc_stack bench is a DC design aid at typical. It characterises the starving stack of the VTC
against IBIAS. CLKV is held at VDD (clock devices on, precharge off) and node X of half P is held at
0.8 V (mid-ramp) by a source on the inner net, so that the current of that source is the stack
current. For each IBIAS the bench writes one row of vtc_stack.txt in the run folder:

| column | meaning |
|---|---|
| vconst_V | VCONST |
| istack_uA | stack current at VINP = VREF |
| gm_over_i_per_V | gm/I of the stack there (dI/dVIN / I) |
| chord_gm_over_i_per_V | chord gm/I over VREF ± 40 mV |
| offset_gain | offset gain of the Vconst device (dI/dVCONST over dI/dVIN, from a 2 % step of IBIAS) |
| vdb_probe_uA | current of the VDB convention device (w=1u l=0.3u at VDD/2) |

These are DC figures. Because the ramp of the VTC is too short for node S to reach its DC level, the
transient gain (vtc_sweep) moves far less with IBIAS than gm/I does here.

### benches/blocks/vtc_sweep.sp

The vtc_sweep bench runs the VTC over a coherent sine, vd = 80 mV sin(2 pi 3 n / 32), at eight bench
currents from 4 to 60 uA, with the drive and loads of vtc_inl. Two warm-up cycles at the samples 30
and 31 make the record periodic, so that a memory of the previous sample is a phase shift and not an
error. The parameters w4u and l4 set the unit finger of the Vconst device (`make vtc-sweep` runs 3,
1.5 and 0.75 um at the five corners). The bench writes vtc_sweep.txt with one line a sample,
`ibias_uA vconst_V ivdb_uA vd_mV dt_ps d_ps`, where d is the mean OUT rise after CLKV. model/scan.py
reads these records.

## Scripts

### tools/adc_figures.py

The script turns the records of the converter benches into their figures. Each deck writes plain
text records in the run folder. Lines starting with `#` are comments, except `# expect N`, which
states how many records must be there. Every record is checked. A missing file, a short or garbled
record, or a missing count makes the script exit non-zero. You give the folder with `--dir`. It
defaults to $SIGNOFF_DIR, else the current folder.

| kind | record | columns | figures |
|---|---|---|---|
| convert | samples.txt | narrow vd_V code | code_error_max (codes) |
| codes | samples.txt | vd_V code | missing_codes, order_errors, unknown_codes |
| ramp | samples.txt and transitions.txt | vd_V code, and k vd_V | the codes figures, and dnl_peak_lsb, gain_codes_per_v, lsb_mv |
| gain | transitions.txt | narrow k vd_V | ratio, gain_wide, gain_narrow (codes per volt), code_gain_wide, code_gain_narrow (of ideal) |
| offset | transitions.txt | k vd_V (k = 8) | midscale_mv |
| memory | splits.txt | prev_V vd_V split_s | shift_lsb, split_gain_ps_per_mv, transition_after_pos_mv, transition_after_neg_mv |
| fast | samples.txt | narrow vd_V code | code_errors (conversions whose code is wrong) |

Code 8 starts at vd = 0, and code c spans [(c - 8), (c - 7)) LSB, with an LSB of 10 mV wide and 5 mV
narrow. A code of -1 means that the encoder output had an unknown bit, and it is wrong whatever the
input. Transition k (1 to 15) is the input at which the code steps from k - 1 to k. For the ramp
kind, the code figures are printed even when the transitions cannot be read, and the run then fails.

### tools/blocksim.py

The script runs one block characterisation deck (benches/blocks/) at one corner with plain ngspice.
The deck is written like the benches of the converter. It uses {vdd} and {vref} and includes the
cells it needs. The script puts the model sections of the kit for the corner, its temperature and
those two parameters after the title line of the deck, makes its relative includes absolute, copies
the .spiceinit of the kit (the OSDI models) into the run folder and runs ngspice there, on one
thread as the deck sets it. It serves characterisation runs and make targets. The sign-off itself
runs the benches of the converter through `signoff`.

| option | effect |
|---|---|
| --out DIR | run folder, build/blocks/NAME.CORNER by default |
| --param NAME=VALUE | a .param line after the lines of the deck, before .end (the last definition of a parameter wins) |
| --corners FILE | reads the corner from the [[corner]] table of another file (the crossed corners) in place of the locked limits |

The script exits non-zero if ngspice fails or reports an error.

### tools/cpu_per_conversion.py

The script gives the CPU seconds per conversion of the whole converter on one thread. It runs the
cpu_cycles bench (ten conversions, 41 ns) at typical through tools/blocksim.py and divides the CPU
time (user and system) of that child process by the number of conversions. Because CPU time depends
on the machine, the figure is a record for planning the bench counts, not a gate.

### tools/crossed.py

The script runs the shortest bench of each block at the crossed corners of benches/crossed.toml.
Block decks (vtc_codegain with ncase=1, vdl_line, arb_split, clkgen_t) run through
tools/blocksim.py, and the converter benches (vtc_inl, convert) through `signoff sim` on
benches/crossed.toml. Each run has a folder under build/crossed/, and a few run at a time (`-j`, two
by default), one thread each, with the convert runs first. You can pick corners and benches with
--corner and --bench. The script prints the figures of each run and ends non-zero if any run failed.

### tools/timing_figures.py

The script makes the clock margins of the whole converter from timing.txt, the record of the timing
bench. The record holds one row a conversion, read and checked as every converter record is:

`k vd_mv split15_ps tclk tclks tclkv tp1 tn1 tp15 tn15 tf1 t15 t15_settle t1 t1_settle rest1 rest15 tie`

Times are in ns, and -1 where the event did not happen. split15 is t(N15) - t(P15). tf1 is the first
fall of a tap of arbiter 1, the earliest loss of a decision. t15 and t1 are the bits at the next CLK
rise as fractions of VDD. rest1 and rest15 are the last times arbiters 1 and 15 (taps and latch)
came to rest before the first tap edge of the conversion. tie is 1 for the conversions aimed at a
split near zero.

| figure | definition |
|---|---|
| tie_margin_ps | CLKS rise minus the later tap at arbiter 15, smallest over the tie conversions |
| rest_margin_ps | first tap edge minus the time the arbiter came to rest, smallest over arbiters 1 and 15 and all conversions after the first |
| settle_margin_ps | next CLK rise minus the last time T15 or T1 entered its final band (10 % of VDD from its rail), smallest over conversions whose split at that arbiter is at least 1 ps |
| hold_margin_ps | first fall of a tap of arbiter 1 minus the CLKS rise, smallest over conversions |
| decision_errors | conversions with a split of at least 1 ps whose bit disagrees with the split |

The script also prints the worst conversion of each margin and the delays from the CLK rise. Splits
below 1 ps are not judged because a true tie never settles in bounded time.

### tools/vtc_inl.py

The script gives the delay INL of the VTC from vtc_dt.txt, the record of the vtc_inl bench, in
$SIGNOFF_DIR or at the path given as its first argument. The record holds one line `vd_mV dt_ps` a
point, with dt = t(OUTN rise) - t(OUTP rise), and lines starting with `#` are comments. The
end-point line runs through the first and the last point. inl_pct is the largest deviation of dt
from that line in % of the delay span |dt_last - dt_first|. The script also prints the end-point
gain and the count of non-monotonic steps (a step whose dt does not move the way the span does). It
exits non-zero when the file is missing, holds a line that is not two numbers, has fewer than three
points, has inputs that are not strictly increasing, or has a zero span.

## Model

### model/corners.py

The module lists the five locked corners of the converter and the model sections of the kit that
each one loads. The corner table is read from the copy of the locked limits in the project
(signoff/tadc.limits.toml), so that the model never drifts from it. Each corner holds its name,
process, VDD, temperature, resistor and capacitor settings, and VREF (0.7 V unless the corner sets
it).

### model/extract.py

The script extracts the Level-1 parameters VT and KP of the sg13_lv NMOS of the kit at each corner
by the two-current method (Macpherson, "A Time-Based 5GS/s CMOS Analog-to-Digital Converter", sec.
3.1.3). A diode-connected device (saturated, VDS = VGS) is forced to two drain currents I1 < I2, and
its gate voltages V1 and V2 are read. With the square law I = (KP/2)(W/L)(VGS - VT)^2,

    VT = (V1 sqrt(I2) - V2 sqrt(I1)) / (sqrt(I2) - sqrt(I1))
    KP = (2 L / W) ((sqrt(I2) - sqrt(I1)) / (V2 - V1))^2

The two currents bracket the operating point of the starving stack, with I1 = 8 uA and I2 = 24 uA
per square, where the input device works (VGS about 0.5 to 0.6 V at VREF = 0.7 V). Each device is
four squares wide (W = 4 L) to keep narrow-width effects small. Source and bulk are both at VSS, and
body effect is therefore not in these figures. The source of the input device sits about 0.1 V up,
which the PSP simulation carries and Level-1 does not. The script runs ngspice once per corner (one
thread each) and writes model/kit_vtkp.json. It exits non-zero if a run fails or a current is not
bracketed by the sweep.

### model/level1.py

The module models the stack of one half-cell (Architecture, section 5, and Macpherson, ch. 3.1.2
with the pair in series). The input device M3 (gate VIN, saturated) sits over the Vconst device M4
(gate VC). With the square law, lambda = 0 and no body effect:

    M3 saturated:  I = (b3/2) (VIN - VS - VT3)^2                        b3 = KP3 W3/L3
    M4 in triode:  I = b4 ((VC - VT4) VS - VS^2/2)   for VS < VC - VT4,  b4 = KP4 W4/L4
    M4 saturated:  I = (b4/2) (VC - VT4)^2

Once M4 saturates it takes the whole current. Node X discharges from VDD to the trip point VM of the
output inverter, and the delay is d = Q / I with Q = C_X (VDD - VM). The differential delay of the
pseudo-differential pair is

    dt(vd) = d(VREF - vd/2) - d(VREF + vd/2) = Q [1/I(VREF - vd/2) - 1/I(VREF + vd/2)]

which is odd in vd. Its slope at mid-scale is G = Q gm / I^2 = d0 (gm/I), and d0 = G / (gm/I).

VC comes from a diode-connected replica of M4 (width Wr, same L) fed by IBIAS, so VC = VT4 + sqrt(2
IBIAS / (KP4 Wr/L4)). The current of the delay cells comes from the stack replica (M3 with its gate
at VRG, M4 at VC), which makes tau proportional to 1/I(VRG). The code gain (VTC gain over tau) is
then proportional to gm(VREF) I(VRG) / I(VREF)^2, since C and the swing cancel to first order
between the VTC and the delay cells.

| figure | meaning |
|---|---|
| enob | ENOB of dt for a full-scale (±80 mV) sine, from an FFT of 64 coherent samples |
| gm_over_i | gm/I of the stack at VIN = VREF (1/V) |
| code_gain | code gain relative to the typical corner at the same bench current and sizes |
| offset_gain | (dI/dVC)/(dI/dVIN) at VREF, how the VT mismatch of M4 reaches the input |
| sat_margin | VIN at which M4 saturates, minus the top of the wide window per side, VREF + 40 mV (V) |
| d0_rel | mid-scale delay relative to the typical corner (same C, Q follows VDD) |

### model/dynamic.py

The module extends the quasi-static pair of model/level1.py with the charge of node S. In one ramp
the stack does not reach its DC state. Node S (between M3 and M4) starts at VSS, reset in precharge,
and carries C_S, mostly the channel of M4 to its decoupled gate. With M3 saturated and M4 in triode
(or saturated):

    C_S dVS/dt = I3(VS) - I4(VS)          I3 = (b3/2) (VIN - VS - VT3)^2
    C_X dVX/dt = -I3(VS)                  I4 = b4 ((VC - VT4) VS - VS^2/2), or (b4/2)(VC - VT4)^2

The delay is the time for X to fall from VDD to the trip point VM of the output inverter. As C_S
goes to zero this is the delay C_X (VDD - VM) / I of model/level1.py. As C_S grows, VS stays near
VSS and M3 alone sets the current. Because the VS equation is stiff for small C_S, each step solves
it implicitly (backward Euler, Newton on VS). Run as a script, the module compares dynamic and
quasi-static ENOB, d0 and the settling of S for three sizes of M4 at three bench currents.

### model/scan.py

The script scans the bias point of the VTC at five corners on the Level-1 model and confirms it on
PSP. For each width ratio W4/W3 in RATIOS and each bench current IBIAS in the scan range, the
Level-1 model gives at every corner the VTC ENOB, the code gain relative to typical, gm/I, the
offset gain of the Vconst pair, the distance from the cliff (M4 saturating inside the wide window)
and the mid-scale delay relative to typical. The table goes to build/model/scan.csv. The design
point (DESIGN in the script) must match cells/vtc.sp.

| option | effect |
|---|---|
| --runs DIR | reads the PSP sweeps of the VTC (vtc_sweep bench, one folder `sweep_w<size>.<corner>` a run) and sets the dynamic Level-1 (model/dynamic.py) beside each |
| --plot | draws VTC ENOB and code gain against VCONST, Level-1 beside PSP, and d0 against IBIAS per corner with the largest d0 that the timing allows |
| --csv, --psp-csv, --png, --corners-png | output files |

## Build and CI

### Makefile

| target | result |
|---|---|
| cosim | Verilator library of the encoder for d_cosim in ngspice (build/cosim/encoder.so) |
| test | short tests of the measurement scripts and the model (pytest) |
| convert | one run of the convert bench at typical, which prints the figures of the bench |
| layout | layout of the VTC from the PCells of the kit (build/gds/vtc.gds) |
| vtc-picture | a picture of that layout (doc/vtc_layout.png) |
| signoff | the whole sign-off (`signoff run`) on every configuration in signoff/ |
| kit | VT and KP of the sg13_lv NMOS at the five corners (model/kit_vtkp.json, generated) |
| vtc-sweep | PSP sweeps of the VTC, three Vconst finger sizes at the five corners (run with make -j2) |
| bias-scan | five-corner Level-1 scan of the VTC bias with those PSP sweeps |
| cpu | CPU seconds per conversion of the whole circuit on one thread (cpu_cycles bench) |
| check | the test command of README and CI: cosim, test, then signoff |
| clean | removes build/ |

vlnggen names its output after the first `*.v` argument. With `*.sv` sources it writes `.so`, which
the cosim rule renames. Verilator is called through the script of ngspice, so that the shim matches
ngspice.

### .ci/run

The CI script installs what the project uses (make, g++ and rsync from apt when missing, and the
Python packages of requirements.txt), builds the co-simulation library of the encoder from source,
runs the measurement and model tests, and then runs the whole sign-off on every configuration in
signoff/ (`make check`). At the end it prints the pending list, the items not met yet. Tools of this
kind of machine that no registry serves (ngspice, Verilator, signoff, the kit and the KLayout Python
module) must be present, and a missing one fails the run by name.

## Model and its benches

### model/tadc_model.sv

The real-number model samples vd at each CLK rise. The VTC gives dt(vd) by linear interpolation in a
table of 17 points over the wide window, extended along its end segments outside it (at slow the
outer transitions lie at about ±80 mV). The line gives arbiter k the lead

    lead_k = line_gain * dt + (8 - k) * tau + offset_error + tap_offset_k

for the selected window, and arbiter k reads 1 when its lead exceeds the arbiter's threshold. The
thermometer goes to `rtl/encoder.sv` itself, so the model's latency is the converter's: the code of
a sample appears two CLK rises after the rise that converts it. Every parameter comes from the file
named by `+params=FILE` ("name value" lines); a missing or unreadable parameter stops the run.

### tools/model_params.py and benches/model/line_taps.sp

The parameters come from two block simulations at signoff's corner, on the netlists that signoff
hands the command bench (the extracted VTC, the schematics of the line and the arbiter). The VTC
table is `benches/vtc_inl.sp`. The line deck drives `cells/vdl.sp` and its 15 arbiters from a VTC
biased as in the converter, bisects the input split at which arbiter 8 flips (its threshold against
the measured lead on line node 8) and reads the leads of all line nodes at two more inputs. The
line's leads move 7 to 13 % more than the VTC table's dt (the table is measured at VDD/2 on a
lighter load, and the VTC's edges change shape with vd), so the model carries that line gain per
window. Tau is the least-squares step of the leads over the taps, the offset-cell error their value
at tap 8, and the tap offsets their residuals. The narrow window runs from its own operating point,
because after NARROW rises mid-run the line settles over a few conversions.

The delay line's bias drifts for many conversions after the operating point: conversion kickback
lifts the mean of VDB a few millivolts above the VDB diode's node, and it relaxes through the
rppd filter into several picofarads of starving gates. Tau rose 2.7 % from conversion 2 to 29 at
typical. The parameters represent the first conversions of a run; the converter benches bisect
their transitions later in their runs.

### tools/model_sndr.py, model/tb_sine.sv and tools/fft.py

The tone is -1 dBFS of the wide window (71.3 mV), 103 cycles in 1024 samples at 250 MS/s (103 is
prime, so every sample has its own phase, and 103/1024 is near fs/10), recorded after the encoder's
reset and latency. The sampling is coherent, so the spectrum needs no window: the signal is its one
bin, and everything else but DC is noise and distortion. The bench prints sndr_db, enob =
(sndr_db - 1.76) / 6.02, and the code gain that the parameters imply, line_gain times the table's
slope within ±20 mV times the LSB over tau. `model/tb_transitions.sv` bisects each of the model's
15 transitions over ±1.5 windows; `tools/agreement.py` uses it.

### benches/agreement.sp and tools/agreement.py

The agreement bench runs at slow. It makes the model's parameters and its 15 wide transitions, then
runs the whole converter (extracted VTC, encoder co-simulated) from the model's transitions. Each
search starts from the model's transition ±0.75 LSB and halves its bracket four times, one
conversion a step, to 0.094 LSB. The 15 searches take turns, so a step's code, read three stops
later, is known before its search's next turn. A search that never moved one end of its bracket
found its transition outside it, and counts as 0.75 LSB off, a lower bound that fails the 0.5 LSB
row. The record is transitions.txt (k, vd in volts, and whether each end moved).

### tools/command_deck.py

A command bench includes what signoff hands it: the corner's header and the configured cells. A
project deck includes the cells' own files, so the script expands its includes and drops every
subcircuit that signoff's netlist defines, and the simulated cells are signoff's. It runs each deck
in the run folder with the kit's OSDI models.

## Logic benches

### benches/logic/encoder_tb.sv

Part 1 drives the encoder itself with every thermometer, with no bubble and with each single bubble
(a bit flipped away from the edge of its ones), and checks d two clk rises later. A bubble inside
the ones or the zeros is corrected to the count of the thermometer. A bubble next but one to the
edge looks to a 3-input majority like a one-LSB step beside a bubble, and reads one code towards
itself. Part 2 sweeps the real-number model over 1.5 times each window (parameter file of known
values, `tests/cases/model/params_known.txt`) and checks each code against the majority count of
the model's own thermometer, and that all 16 codes appear. Each part holds reset over two clk rises
in its middle: d must read 0 there, and the checks resume after it. It prints failures.

### benches/logic/encoder_reset.sv

Every input starts unknown. rst_n is held low over two clk rises while t stays unknown, then
released with t driven, and later asserted again while t moves at random. From the first clk rise
in reset on, each output bit that is x or z at a falling clk edge counts. It prints
unknown_outputs.

### flow/encoder.sh

The encoder goes through the kit's stock OpenROAD flow from synthesis to detailed routing, in the
run folder (never in `$FLOW_HOME`), with CORNERS = slow fast, then is timed after routing one corner
at a time. The SDC sets the clock at 4.0 ns with a 5 % derate, and t's input delay at 3.70 ns: T
settles 0.30 ns before the sampling edge at the latest, the bound that the converter's timing rows
hold. Port budgets count from the registers' mean clock arrival once the tree is built. Only the
outputs are buffered, since an input buffer would take about 0.09 ns of t's 0.30 ns at slow. The
script prints route_violations, setup_slack_ns and hold_slack_ns (`tools/flow_figures.py`).
