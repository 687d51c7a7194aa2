vtc_sweep: VTC over a coherent sine at eight bench currents

.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp

* w4u and l4 set the Vconst device's unit finger (blocksim --param w4u=1.5u --param l4=1.5u)
.param ibias=20u w4u=3u l4=3u

VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd}

* clock: pulse behind 100 ohm, two inverters (bench supply)
VCK  ck0 0 PULSE(0 {vdd} 0.5n 50p 50p 3.05n 4n)
RCK  ck0 ck1 100
XC1P ck2 ck1 vddb vddb sg13_lv_pmos w=2u l=0.13u
XC1N ck2 ck1 0 0 sg13_lv_nmos w=1u l=0.13u
XC2P clkv ck2 vddb vddb sg13_lv_pmos w=4u l=0.13u
XC2N clkv ck2 0 0 sg13_lv_nmos w=2u l=0.13u
Cw_clkv clkv 0 10f      ; estimated wire load: clkgen to the two half-cells, ~50 um

* reference and bias current
VSREF srefv 0 {vref}
RREF  srefv vref 100
IIB   vdd ibias {ibias}
RIB   vdd ibias 10Meg

* inputs: vd = 80 mV sin(2 pi 3 n / 32) behind 1 kohm, changed 2.0 ns after each CLKV rise
* Two warm-up cycles at vd_30 and vd_31 make the record periodic: a memory of the previous sample is
* then a phase shift, not an error.
VSINP sinp 0 PWL(0 {vref-0.03696}
+ 2.50n {vref-0.03696} 2.55n {vref-0.02222}
+ 6.50n {vref-0.02222} 6.55n {vref+0.00000}
+ 10.50n {vref+0.00000} 10.55n {vref+0.02222}
+ 14.50n {vref+0.02222} 14.55n {vref+0.03696}
+ 18.50n {vref+0.03696} 18.55n {vref+0.03923}
+ 22.50n {vref+0.03923} 22.55n {vref+0.02828}
+ 26.50n {vref+0.02828} 26.55n {vref+0.00780}
+ 30.50n {vref+0.00780} 30.55n {vref-0.01531}
+ 34.50n {vref-0.01531} 34.55n {vref-0.03326}
+ 38.50n {vref-0.03326} 38.55n {vref-0.04000}
+ 42.50n {vref-0.04000} 42.55n {vref-0.03326}
+ 46.50n {vref-0.03326} 46.55n {vref-0.01531}
+ 50.50n {vref-0.01531} 50.55n {vref+0.00780}
+ 54.50n {vref+0.00780} 54.55n {vref+0.02828}
+ 58.50n {vref+0.02828} 58.55n {vref+0.03923}
+ 62.50n {vref+0.03923} 62.55n {vref+0.03696}
+ 66.50n {vref+0.03696} 66.55n {vref+0.02222}
+ 70.50n {vref+0.02222} 70.55n {vref+0.00000}
+ 74.50n {vref+0.00000} 74.55n {vref-0.02222}
+ 78.50n {vref-0.02222} 78.55n {vref-0.03696}
+ 82.50n {vref-0.03696} 82.55n {vref-0.03923}
+ 86.50n {vref-0.03923} 86.55n {vref-0.02828}
+ 90.50n {vref-0.02828} 90.55n {vref-0.00780}
+ 94.50n {vref-0.00780} 94.55n {vref+0.01531}
+ 98.50n {vref+0.01531} 98.55n {vref+0.03326}
+ 102.50n {vref+0.03326} 102.55n {vref+0.04000}
+ 106.50n {vref+0.04000} 106.55n {vref+0.03326}
+ 110.50n {vref+0.03326} 110.55n {vref+0.01531}
+ 114.50n {vref+0.01531} 114.55n {vref-0.00780}
+ 118.50n {vref-0.00780} 118.55n {vref-0.02828}
+ 122.50n {vref-0.02828} 122.55n {vref-0.03923}
+ 126.50n {vref-0.03923} 126.55n {vref-0.03696}
+ 130.50n {vref-0.03696} 130.55n {vref-0.02222})
VSINN sinn 0 PWL(0 {vref+0.03696}
+ 2.50n {vref+0.03696} 2.55n {vref+0.02222}
+ 6.50n {vref+0.02222} 6.55n {vref-0.00000}
+ 10.50n {vref-0.00000} 10.55n {vref-0.02222}
+ 14.50n {vref-0.02222} 14.55n {vref-0.03696}
+ 18.50n {vref-0.03696} 18.55n {vref-0.03923}
+ 22.50n {vref-0.03923} 22.55n {vref-0.02828}
+ 26.50n {vref-0.02828} 26.55n {vref-0.00780}
+ 30.50n {vref-0.00780} 30.55n {vref+0.01531}
+ 34.50n {vref+0.01531} 34.55n {vref+0.03326}
+ 38.50n {vref+0.03326} 38.55n {vref+0.04000}
+ 42.50n {vref+0.04000} 42.55n {vref+0.03326}
+ 46.50n {vref+0.03326} 46.55n {vref+0.01531}
+ 50.50n {vref+0.01531} 50.55n {vref-0.00780}
+ 54.50n {vref-0.00780} 54.55n {vref-0.02828}
+ 58.50n {vref-0.02828} 58.55n {vref-0.03923}
+ 62.50n {vref-0.03923} 62.55n {vref-0.03696}
+ 66.50n {vref-0.03696} 66.55n {vref-0.02222}
+ 70.50n {vref-0.02222} 70.55n {vref-0.00000}
+ 74.50n {vref-0.00000} 74.55n {vref+0.02222}
+ 78.50n {vref+0.02222} 78.55n {vref+0.03696}
+ 82.50n {vref+0.03696} 82.55n {vref+0.03923}
+ 86.50n {vref+0.03923} 86.55n {vref+0.02828}
+ 90.50n {vref+0.02828} 90.55n {vref+0.00780}
+ 94.50n {vref+0.00780} 94.55n {vref-0.01531}
+ 98.50n {vref-0.01531} 98.55n {vref-0.03326}
+ 102.50n {vref-0.03326} 102.55n {vref-0.04000}
+ 106.50n {vref-0.04000} 106.55n {vref-0.03326}
+ 110.50n {vref-0.03326} 110.55n {vref-0.01531}
+ 114.50n {vref-0.01531} 114.55n {vref+0.00780}
+ 118.50n {vref+0.00780} 118.55n {vref+0.02828}
+ 122.50n {vref+0.02828} 122.55n {vref+0.03923}
+ 126.50n {vref+0.03923} 126.55n {vref+0.03696}
+ 130.50n {vref+0.03696} 130.55n {vref+0.02222})
RINP sinp vinp 1k
RINN sinn vinn 1k

* the block
XDUT clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc w4u={w4u} l4={l4}

* loads: two vdl_cells on each output (offset-cell position, switches off)
Cw_outp outp 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
Cw_outn outn 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
XLP1 outp lp1 0 0 vdb vddb 0 vdl_cell
XLP2 lp1  lp2 0 0 vdb vddb 0 vdl_cell
XLN1 outn ln1 0 0 vdb vddb 0 vdl_cell
XLN2 ln1  ln2 0 0 vdb vddb 0 vdl_cell
* VDB load: an estimate of the starving gates of the line and clkgen that this bench leaves out
XVDBL 0 vdb 0 0 sg13_lv_nmos w=780u l=0.3u ng=78
Cw_vdb vdb 0 20f        ; estimated wire load: VDB along the line and to clkgen, ~100 um

* VDB probe: the convention's diode device at VDD/2 (about 10 uA at typical, 20 uA bench current)
VPRB prb 0 {vdd/2}
XPRB prb vdb 0 0 sg13_lv_nmos w=1u l=0.3u

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(clkv) v(outp) v(outn) v(vconst) i(vprb)

* one line per sample: dt = t(OUTN) - t(OUTP), d = mean OUT rise after CLKV, all at VDD/2
echo "ibias_uA vconst_V ivdb_uA vd_mV dt_ps d_ps" > vtc_sweep.txt
set nbad = 0
set npts = 0
foreach ib 4u 5u 6u 8u 12u 20u 35u 60u
  * run the record at this bench current
  alter iib dc = $ib
  tran 2p 136n
  let half = 0.5*v(vdd)[0]
  let ibu = $ib*1e6
  let vcav = -1
  let iprb = 1
  meas tran vcav avg v(vconst) from=8n to=136n
  meas tran iprb avg i(vprb) from=8n to=136n
  let ivdb = -iprb*1e6
  if (vcav < 0) | (ivdb < 0)
    let nbad = $nbad + 1
    set nbad = "$&nbad"
  end

  * read the 32 samples after the two warm-up cycles
  let n = 0
  while n < 32
    let idx = n + 3
    let tc = -1
    let tp = -1
    let tn = -1
    meas tran tc when v(clkv)=$&half rise=$&idx
    meas tran tp when v(outp)=$&half rise=$&idx
    meas tran tn when v(outn)=$&half rise=$&idx
    let tstart = 4e-9*(n+2)
    let vdn = 80*sin(2*pi*3*n/32)
    if (tc < tstart) | (tp < tc) | (tn < tc) | (tp > tstart + 4e-9) | (tn > tstart + 4e-9)
      let nbad = $nbad + 1
      set nbad = "$&nbad"
      echo "$&ibu $&vcav $&ivdb $&vdn edge-missing" >> vtc_sweep.txt
    else
      let dtn = (tn - tp)*1e12
      let dn = (0.5*(tp + tn) - tc)*1e12
      echo "$&ibu $&vcav $&ivdb $&vdn $&dtn $&dn" >> vtc_sweep.txt
      let npts = $npts + 1
      set npts = "$&npts"
    end
    let n = n + 1
  end
  echo "ibias $&ibu uA done"
  destroy all
end
echo "sweep_points = $npts"
echo "missing_edges = $nbad"
.endc
.end
