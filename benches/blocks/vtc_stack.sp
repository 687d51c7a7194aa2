vtc_stack: DC stack of the VTC against IBIAS

.include ../../cells/vtc.sp

.param ibias=20u

* CLKV held high, X of half P held at 0.8 V: the current of VX is the stack current
VDD  vdd 0 {vdd}
VCK  clkv 0 {vdd}
VSREF vref 0 {vref}
VINP vinp 0 {vref}
VINN vinn 0 {vref}
IIB  vdd ibias {ibias}
RIB  vdd ibias 10Meg
XDUT clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc
VX   xdut.xp 0 0.8
* VDB probe: the convention's diode device at VDD/2
VPRB prb 0 {vdd/2}
XPRB prb vdb 0 0 sg13_lv_nmos w=1u l=0.3u

.control
set num_threads=1
let vr = 0.7
echo "ibias_uA vconst_V istack_uA gm_over_i_per_V chord_gm_over_i_per_V offset_gain vdb_probe_uA" > vtc_stack.txt
foreach ib 4u 5u 6u 8u 10u 12u 15u 20u 30u 35u 40u 60u
  * sweep VINP at this bench current
  alter iib dc = $ib
  dc vinp 0.6 0.8 0.005
  let ist = -i(vx)
  let gmi = deriv(ist)/ist
  meas dc i0 find ist at=0.7
  meas dc g0 find gmi at=0.7
  meas dc ilo find ist at=0.66
  meas dc ihi find ist at=0.74
  meas dc vc0 find v(vconst) at=0.7
  meas dc ip0 find i(vprb) at=0.7
  let ibu = $ib*1e6
  let chord = (ihi - ilo)/(0.08*i0)
  let gin = g0*i0
  let i0u = i0*1e6
  let ipu = -ip0*1e6
  let ib2 = 1.02*$ib
  set s_ibu = "$&ibu"
  set s_vc0 = "$&vc0"
  set s_i0 = "$&i0"
  set s_gin = "$&gin"
  set s_i0u = "$&i0u"
  set s_g0 = "$&g0"
  set s_chord = "$&chord"
  set s_ipu = "$&ipu"
  * step IBIAS by 2 % for the offset gain of the Vconst device
  alter iib dc = $&ib2
  dc vinp 0.6 0.8 0.005
  let ist2 = -i(vx)
  meas dc i2 find ist2 at=0.7
  meas dc vc2 find v(vconst) at=0.7
  let ofg = ((i2 - $s_i0)/(vc2 - $s_vc0))/$s_gin
  echo "$s_ibu $s_vc0 $s_i0u $s_g0 $s_chord $&ofg $s_ipu" >> vtc_stack.txt
  if $s_ibu = 20
    echo "vconst_v = $s_vc0"
    echo "istack_ua = $s_i0u"
    echo "gm_over_i = $s_g0"
    echo "chord_gm_over_i = $s_chord"
    echo "vconst_offset_gain = $&ofg"
    echo "vdb_probe_ua = $s_ipu"
  end
end
.endc
.end
