vtc_range: VTC over +-120 mV at the corners

.include ../../cells/vtc.sp
.include ../../cells/vdl_cell.sp

.param ibias=20u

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

* inputs: two warm-up cycles at -120 mV, then -120..+120 mV in 40 mV steps
VSINP sinp 0 PWL(0 {vref-0.060}
+ 10.50n {vref-0.060} 10.55n {vref-0.040}
+ 14.50n {vref-0.040} 14.55n {vref-0.020}
+ 18.50n {vref-0.020} 18.55n {vref+0.000}
+ 22.50n {vref+0.000} 22.55n {vref+0.020}
+ 26.50n {vref+0.020} 26.55n {vref+0.040}
+ 30.50n {vref+0.040} 30.55n {vref+0.060})
VSINN sinn 0 PWL(0 {vref+0.060}
+ 10.50n {vref+0.060} 10.55n {vref+0.040}
+ 14.50n {vref+0.040} 14.55n {vref+0.020}
+ 18.50n {vref+0.020} 18.55n {vref-0.000}
+ 22.50n {vref-0.000} 22.55n {vref-0.020}
+ 26.50n {vref-0.020} 26.55n {vref-0.040}
+ 30.50n {vref-0.040} 30.55n {vref-0.060})
RINP sinp vinp 1k
RINN sinn vinn 1k

XDUT clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc

* loads: a vdl_cell on each output (offset-cell position, switches off), then a second one
Cw_outp outp 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
Cw_outn outn 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
XLP1 outp lp1 0 0 vdb vddb 0 vdl_cell
XLP2 lp1  lp2 0 0 vdb vddb 0 vdl_cell
XLN1 outn ln1 0 0 vdb vddb 0 vdl_cell
XLN2 ln1  ln2 0 0 vdb vddb 0 vdl_cell
* VDB load: an estimate of the starving gates of the line and clkgen that this bench leaves out
XVDBL 0 vdb 0 0 sg13_lv_nmos w=780u l=0.3u ng=78
Cw_vdb vdb 0 20f        ; estimated wire load: VDB along the line and to clkgen, ~100 um

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(clkv) v(outp) v(outn)
tran 2p 36n

* find the latest OUT rise and the end points, checking each edge's cycle
let half = 0.5*v(vdd)[0]
let nbad = 0
let tlate = 0
let n = 0
while n < 7
  let idx = n + 3
  let tc = -1
  let tp = -1
  let tn = -1
  meas tran tc when v(clkv)=$&half rise=$&idx
  meas tran tp when v(outp)=$&half rise=$&idx
  meas tran tn when v(outn)=$&half rise=$&idx
  let tstart = 4e-9*(n+2)
  if (tc < tstart) | (tp < tc) | (tn < tc) | (tp > tstart + 3e-9) | (tn > tstart + 3e-9)
    let nbad = nbad + 1
  else
    if tp - tc > tlate
      let tlate = tp - tc
    end
    if tn - tc > tlate
      let tlate = tn - tc
    end
  end
  if n = 0
    let dtlo = tn - tp
  end
  if n = 6
    let dthi = tn - tp
  end
  let n = n + 1
end

* report
let latens = tlate*1e9
let g120 = (dthi - dtlo)*1e12/240
echo "latest_rise_ns = $&latens"
echo "gain120_ps_per_mv = $&g120"
echo "missing_edges = $&nbad"
.endc
.end
