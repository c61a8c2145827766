gailna headroom of the input pair, the detector tails, the bias loop and the test buffer
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 band_sel=1 mid_sel=0
.options method=gear reltol=1e-4

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vmid mid_drive 0 {mid_sel*vdd}
rmid mid_drive mid 1k
vtest test_drive 0 {vdd}
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* SENSE COPIES OF CORE DEVICES
* The extracted core renumbers its devices finger by finger, and a net inside it under the top cell keeps
* no name that both netlists share, so M1, M2 and the detector tails are read from copies whose terminals
* follow top-level nets through unit-gain sources. The copies take no current from the circuit.
* The input pair is copied whole at 1/8 of M1 and M2 (11 and 5 fingers of 5 um), so the copy's midpoint
* is dm1 without reading it, and eight times its current must equal the core current.
epd pair_d 0 xdut.d 0 1
epc pair_c 0 xdut.vcas 0 1
epg pair_g 0 xdut.g 0 1
eps pair_s 0 xdut.s 0 1
xsm2 pair_d pair_c pair_m 0 sg13_lv_nmos w=25u l=0.13u ng=5 mm_ok=0
xsm1 pair_m pair_g pair_s 0 sg13_lv_nmos w=55u l=0.13u ng=11 mm_ok=0
* The DC current from src_det reaches the buffer through xrfd and then xr1p, two equal rppd units, so
* src_det lies as far above det_p as det_p above the buffer node inp (the same for src_rep and det_n).
btd tail_det_d 0 v=2*v(xdut.det_p)-v(xdut.xbuf.inp)
btr tail_rep_d 0 v=2*v(xdut.det_n)-v(xdut.xbuf.inn)
etg tail_g 0 xdut.ibias_det 0 1
xstd tail_det_d tail_g 0 0 sg13_lv_nmos w=8u l=8u ng=1 mm_ok=0
xstr tail_rep_d tail_g 0 0 sg13_lv_nmos w=8u l=8u ng=1 mm_ok=0

* Each margin is Vds less the PSP saturation voltage vdss, both read from the device or its sense copy.
* Devices held to the rule:
*   core_mv: M1 and M2, through the copy of the pair
*   det_mv: detector tails (xmtd1 xmtd2 on src_det, xmtr1 xmtr2 on src_rep)
*   bias_mv: constant-gm loop (xgmp1 xgmp2 xgmc1 xgmn1 xgmc2 xgmn2 xgcp xgcn), its follower and the
*     follower's sink (xgmf xgms), level-shift reference and mirror sink (xshp xshd xmirs), mirror units
*     (xmirp0 to xmirp23, xmirpl, xmirlo1 to xmirlo4 in the low band only, xmirm1 in the middle mode only),
*     mirror fingers and their cascodes (group A always, group B in the middle and high modes, group C in
*     the high band), regulator and target (as reg_mv, xtgtp), detector and buffer bias sources (xdetp xbufp)
*   reg_mv: cascode-gate regulator (xcasa xcasb xcasmd xcasm, and the top device of each stack,
*     xcasd1, xcass1 and xcass5)
*   buf_mv: buffer bias (xmref xmsink xmpref xmtail), pair (xmpa xmna xmnb xmpb), load (as load_mv),
*     output stage (xmout xmsrc)
*   load_mv: buffer load mirror (xmla xmlb)
* Not held: the lower devices of the stacks (xcasd2 to xcasd4, xcass2 to xcass4, xcass6 to xcass8), which form one long
* channel with the top device and sit in triode by design, the mirror groups outside their modes, whose
* cascode gates are at vss, the cascode gate switches (xgateb*, xgatec*),
* switches in triode by design (mode and test decoding, xmirsw, xmirswm, xtgtsw, xtgtswm, xbufsw,
* xbufpd, xswtop, xpoff, xout1off, xpull), the start-up branch, whose sense and kick are logic levels once
* the loop runs, and the switched mirror units outside their own mode, where their switch is off and they
* carry no current.
* The regulator tail xcast is a resistor and has no saturation voltage.
.control
op
let room=v(vdd)-v(xdut.vcas)
let error=v(xdut.xbias.mir_d)-v(xdut.xbias.cas_target)
let band_lo_on=v(xdut.sel_lo)/v(vdd)
let mid_on=v(xdut.sel_mid)/v(vdd)
let core_ma=1000*(i(l.xdut.xld.lcoil)+@r.xdut.xld.rpar[i])
let copy_ratio=-8000*epd#branch/core_ma

* INPUT PAIR AND DETECTOR TAILS
let m1_mv=1000*(@n.xsm1.nsg13_lv_nmos[vds]-@n.xsm1.nsg13_lv_nmos[vdss])
let m2_mv=1000*(@n.xsm2.nsg13_lv_nmos[vds]-@n.xsm2.nsg13_lv_nmos[vdss])
let core_mv=m1_mv
set core_dev=m1
if m2_mv < core_mv
  let core_mv=m2_mv
  set core_dev=m2
end
let det_mv=1000*(@n.xstd.nsg13_lv_nmos[vds]-@n.xstd.nsg13_lv_nmos[vdss])
let rep_mv=1000*(@n.xstr.nsg13_lv_nmos[vds]-@n.xstr.nsg13_lv_nmos[vdss])
if rep_mv < det_mv
  let det_mv=rep_mv
end

* BIAS LOOP
let reg_mv=1e4
set reg_dev=none
foreach dev xcasa xcasb
  let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss])
  if m < reg_mv
    let reg_mv=m
    set reg_dev=$dev
  end
end
foreach dev xcasmd xcasm xcasd1 xcass1 xcass5
  let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss])
  if m < reg_mv
    let reg_mv=m
    set reg_dev=$dev
  end
end

let bias_mv=reg_mv
set bias_dev=$reg_dev
foreach dev xgmp1 xgmp2 xgcp xshp xmirp0 xmirp1 xmirp2 xmirp3 xmirp4 xmirp5 xmirp6 xmirp7 xmirp8 xmirp9 xmirp10 xmirp11 xmirp12 xmirp13 xmirp14 xmirp15 xmirp16 xmirp17 xmirp18 xmirp19 xmirp20 xmirp21 xmirp22 xmirp23 xmirpl xtgtp xdetp xbufp
  let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss])
  if m < bias_mv
    let bias_mv=m
    set bias_dev=$dev
  end
end
if band_lo_on > 0.5
  foreach dev xmirlo1 xmirlo2 xmirlo3 xmirlo4
    let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss])
    if m < bias_mv
      let bias_mv=m
      set bias_dev=$dev
    end
  end
end
if mid_on > 0.5
  foreach dev xmirm1
    let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss])
    if m < bias_mv
      let bias_mv=m
      set bias_dev=$dev
    end
  end
end
foreach dev xgmc1 xgmn1 xgmf xgms xgmc2 xgmn2 xgcn xshd xmirs xmirca1 xmirca2 xmirna1 xmirna2 xmirna3 xmirna4
  let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss])
  if m < bias_mv
    let bias_mv=m
    set bias_dev=$dev
  end
end
if band_lo_on < 0.5
  foreach dev xmircb1 xmircb2 xmircb3 xmirnb1 xmirnb2 xmirnb3 xmirnb4 xmirnb5 xmirnb6 xmirnb7
    let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss])
    if m < bias_mv
      let bias_mv=m
      set bias_dev=$dev
    end
  end
end
if band_lo_on < 0.5 and mid_on < 0.5
  foreach dev xmircc1 xmircc2 xmircc3 xmircc4 xmircc5 xmircc6 xmirnc1 xmirnc2 xmirnc3 xmirnc4 xmirnc5 xmirnc6 xmirnc7 xmirnc8 xmirnc9 xmirnc10 xmirnc11 xmirnc12 xmirnc13
    let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss])
    if m < bias_mv
      let bias_mv=m
      set bias_dev=$dev
    end
  end
end

* BUFFER
let load_mv=1e4
foreach dev xmla xmlb
  let m=1000*(@n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vdss])
  if m < load_mv
    let load_mv=m
  end
end
let buf_mv=load_mv
foreach dev xmpref xmtail xmpa xmna xmnb xmpb xmsrc
  let m=1000*(@n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vdss])
  if m < buf_mv
    let buf_mv=m
  end
end
foreach dev xmref xmsink xmout
  let m=1000*(@n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vdss])
  if m < buf_mv
    let buf_mv=m
  end
end
let out_mv=1000*(@n.xdut.xbuf.xmout.nsg13_lv_nmos[vds]-@n.xdut.xbuf.xmout.nsg13_lv_nmos[vdss])

* The loop must run, with the replica drain on its target and vcas below vdd, or the margins are not the working ones.
* The pair copy must carry an eighth of the core current within 5%, or it no longer matches the core. The
* copies hold no mismatch of their own, so over the mismatch set they stand for the nominal pair.
if core_ma > 0.3 and abs(error) < 0.03 and room > 0.005 and abs(copy_ratio-1) < 0.05
  print core_mv
  echo limiting core device $core_dev
  print m1_mv
  print m2_mv
  print det_mv
  print bias_mv
  print reg_mv
  echo limiting bias device $bias_dev
  echo limiting regulator device $reg_dev
  print buf_mv
  print load_mv
  print out_mv
  print core_ma
else
  echo bias operating point or pair copy outside its window, so no margin is printed
  print core_ma error room copy_ratio
end
.endc
.end
