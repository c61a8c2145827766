gailna headroom of the bias loop and the test buffer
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

* Each margin is Vds less the PSP saturation voltage vdss, both read from the device.
* Devices held to the rule:
*   bias_mv: constant-gm loop (xgmp1 xgmpl xgmp2 xgmc1 xgmn1 xgms xgmc2 xgmn2 xgcp xgcn), mirror (xmirp0,
*     xmirp0b, xmirpl, xmirp1 to xmirp12 in the low band only, xmirc xmirn xmirs), regulator and target
*     (as reg_mv, xtgtp), detector and buffer bias sources (xdetp xbufp)
*   reg_mv: cascode-gate regulator (xcasa xcasb xcasmd xcasm xcasd xcass)
*   buf_mv: buffer bias (xmref xmsink xmpref xmtail), pair (xmpa xmna xmnb xmpb), load (as load_mv),
*     output stage (xmout xmsrc)
*   load_mv: buffer load mirror (xmla xmlb)
* Not held: switches in triode by design (band and test inverters, xmirsw, xtgtsw, xbufsw, xbufpd,
* xswtop, xpoff, xout1off, xpull), the start-up branch, whose sense and kick are logic levels once
* the loop runs, and xmirp1 to xmirp12 in the high band, where xmirsw is off and they carry no current.
* The regulator tail xcast is a resistor and has no saturation voltage.
.control
op
let room=v(vdd)-v(xdut.vcas)
let error=v(xdut.xbias.mir_d)-v(xdut.xbias.cas_target)
let band_lo_on=v(xdut.sel_lo)/v(vdd)
let core_ma=1000*(i(l.xdut.xld.lcoil)+@r.xdut.xld.rpar[i])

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
foreach dev xcasmd xcasm xcasd xcass
  let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss])
  if m < reg_mv
    let reg_mv=m
    set reg_dev=$dev
  end
end

let bias_mv=reg_mv
set bias_dev=$reg_dev
foreach dev xgmp1 xgmpl xgmp2 xgcp xmirp0 xmirp0b xmirpl xtgtp xdetp xbufp
  let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss])
  if m < bias_mv
    let bias_mv=m
    set bias_dev=$dev
  end
end
if band_lo_on > 0.5
  foreach dev xmirp1 xmirp2 xmirp3 xmirp4 xmirp5 xmirp6 xmirp7 xmirp8 xmirp9 xmirp10 xmirp11 xmirp12
    let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss])
    if m < bias_mv
      let bias_mv=m
      set bias_dev=$dev
    end
  end
end
foreach dev xgmc1 xgmn1 xgms xgmc2 xgmn2 xgcn xmirc xmirn xmirs
  let m=1000*(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss])
  if m < bias_mv
    let bias_mv=m
    set bias_dev=$dev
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
if core_ma > 0.3 and abs(error) < 0.03 and room > 0.005
  print bias_mv
  print reg_mv
  echo limiting bias device $bias_dev
  echo limiting regulator device $reg_dev
  print buf_mv
  print load_mv
  print out_mv
  print core_ma
else
  echo bias operating point outside its window, so no margin is printed
  print core_ma error room
end
.endc
.end
