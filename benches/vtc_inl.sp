vtc_inl: VTC differential delay over +-80 mV

.include ../cells/vtc.sp
.include ../cells/vdl_cell.sp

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

* inputs: vd = -80 mV (two warm-up cycles), then -80..+80 mV in 10 mV steps, 2.0 ns after each CLKV rise
VSINP sinp 0 PWL(0 {vref-0.040}
+ 10.50n {vref-0.040} 10.55n {vref-0.035}
+ 14.50n {vref-0.035} 14.55n {vref-0.030}
+ 18.50n {vref-0.030} 18.55n {vref-0.025}
+ 22.50n {vref-0.025} 22.55n {vref-0.020}
+ 26.50n {vref-0.020} 26.55n {vref-0.015}
+ 30.50n {vref-0.015} 30.55n {vref-0.010}
+ 34.50n {vref-0.010} 34.55n {vref-0.005}
+ 38.50n {vref-0.005} 38.55n {vref+0.000}
+ 42.50n {vref+0.000} 42.55n {vref+0.005}
+ 46.50n {vref+0.005} 46.55n {vref+0.010}
+ 50.50n {vref+0.010} 50.55n {vref+0.015}
+ 54.50n {vref+0.015} 54.55n {vref+0.020}
+ 58.50n {vref+0.020} 58.55n {vref+0.025}
+ 62.50n {vref+0.025} 62.55n {vref+0.030}
+ 66.50n {vref+0.030} 66.55n {vref+0.035}
+ 70.50n {vref+0.035} 70.55n {vref+0.040})
VSINN sinn 0 PWL(0 {vref+0.040}
+ 10.50n {vref+0.040} 10.55n {vref+0.035}
+ 14.50n {vref+0.035} 14.55n {vref+0.030}
+ 18.50n {vref+0.030} 18.55n {vref+0.025}
+ 22.50n {vref+0.025} 22.55n {vref+0.020}
+ 26.50n {vref+0.020} 26.55n {vref+0.015}
+ 30.50n {vref+0.015} 30.55n {vref+0.010}
+ 34.50n {vref+0.010} 34.55n {vref+0.005}
+ 38.50n {vref+0.005} 38.55n {vref-0.000}
+ 42.50n {vref-0.000} 42.55n {vref-0.005}
+ 46.50n {vref-0.005} 46.55n {vref-0.010}
+ 50.50n {vref-0.010} 50.55n {vref-0.015}
+ 54.50n {vref-0.015} 54.55n {vref-0.020}
+ 58.50n {vref-0.020} 58.55n {vref-0.025}
+ 62.50n {vref-0.025} 62.55n {vref-0.030}
+ 66.50n {vref-0.030} 66.55n {vref-0.035}
+ 70.50n {vref-0.035} 70.55n {vref-0.040})
RINP sinp vinp 1k
RINN sinn vinn 1k

* the block
XDUT clkv vinp vinn vref ibias vconst vdb outp outn vdd 0 vtc

* loads: a vdl_cell on each output (offset-cell position, switches off), then a second one
Cw_outp outp 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
Cw_outn outn 0 1f       ; estimated wire load: VTC output to the first delay cell, ~5 um
XLP1 outp lp1 0 0 vdb vddb 0 vdl_cell
XLP2 lp1  lp2 0 0 vdb vddb 0 vdl_cell
XLN1 outn ln1 0 0 vdb vddb 0 vdl_cell
XLN2 ln1  ln2 0 0 vdb vddb 0 vdl_cell
* VDB load: an estimate of the starving gates of the line and clkgen that this bench leaves out
XVDBL 0 vdb 0 0 sg13_lv_nmos w=1260u l=0.3u ng=126   ; 24 step cells (45u), 2 offset cells (90u), the clkgen timer (2u)
Cw_vdb vdb 0 20f        ; estimated wire load: VDB along the line and to clkgen, ~100 um
* VDB probe: the convention's diode device, w=1u l=0.3u, drain at VDD/2 (its current should be ~10 uA)
VPRB prb 0 {vdd/2}
XPRB prb vdb 0 0 sg13_lv_nmos w=1u l=0.3u

.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(clkv) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(vconst) v(vdb) i(vdd) i(vprb)
tran 2p 76n

* measure dt of the 17 points, checking that each edge falls in its own cycle
echo "# vd_mV dt_ps" > vtc_dt.txt
let half = 0.5*v(vdd)[0]
let nbad = 0
let k = 0
while k < 17
  let idx = k + 3
  let tc = -1
  let tp = -1
  let tn = -1
  meas tran tc when v(clkv)=$&half rise=$&idx
  meas tran tp when v(outp)=$&half rise=$&idx
  meas tran tn when v(outn)=$&half rise=$&idx
  let tstart = 4e-9*(k+2)
  if (tc < tstart) | (tp < tc) | (tn < tc) | (tp > tstart + 4e-9) | (tn > tstart + 4e-9)
    let nbad = nbad + 1
    echo "edge missing at point $&k" >> vtc_dt.txt
  else
    let vdk = -80 + 10*k
    let dtk = (tn - tp)*1e12
    echo "$&vdk $&dtk" >> vtc_dt.txt
  end
  if k = 0
    let dt_lo = tn - tp
  end
  if k = 8
    let d0 = 0.5*(tp + tn) - tc
  end
  if k = 16
    let dt_hi = tn - tp
  end
  let k = k + 1
end

* measure the recovery after point 15: CLKV fall to OUT fall, and X at the next CLKV rise
let tcf = -1
let tpf = -1
let tnf = -1
meas tran tcf when v(clkv)=$&half fall=18
meas tran tpf when v(outp)=$&half fall=18
meas tran tnf when v(outn)=$&half fall=18
if (tcf < 68e-9) | (tpf < tcf) | (tnf < tcf)
  let nbad = nbad + 1
end
let rec = tpf - tcf
if tnf - tcf > rec
  let rec = tnf - tcf
end
let recns = rec*1e9
meas tran xp_pre find v(xdut.xp) at=72.45n
meas tran xn_pre find v(xdut.xn) at=72.45n
let xpre = xp_pre
if xn_pre < xpre
  let xpre = xn_pre
end

* report gain, d0, power, bias and recovery
let gain = (dt_hi - dt_lo)*1e12/160
let d0ns = d0*1e9
meas tran ivdd avg i(vdd) from=8n to=76n
meas tran vconst_v avg v(vconst) from=8n to=76n
meas tran vdb_v avg v(vdb) from=8n to=76n
meas tran iprb avg i(vprb) from=8n to=76n
let pwr = -ivdd*v(vdd)[0]*1e3
let idb = -iprb*1e6
echo "gain_ps_per_mv = $&gain"
echo "d0_ns = $&d0ns"
echo "power_mw = $&pwr"
echo "vconst_v = $&vconst_v"
echo "vdb_v = $&vdb_v"
echo "vdb_probe_ua = $&idb"
echo "recovery_ns = $&recns"
echo "x_precharge_v = $&xpre"
echo "missing_edges = $&nbad"
.endc
.end
