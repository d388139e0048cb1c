OTA core open-loop gain across the output swing
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param swing=0
.temp 27
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iref iref 0 10u
Rref iref 0 1meg
Xbias vdd 0 iref vbn vbp vbpc vfold vcmi icm bias
Vvocm vocmsrc 0 0.70
Rvocm vocmsrc vocm 1k

* open loop for ac, closed at DC with the output offset by swing
Vin inac 0 dc 0 ac 1
Einp inpd 0 inac 0 0.5
Einn innd 0 inac 0 -0.5
Cinp inpd xp 1
Cinn innd xn 1
Rfbp outp fbp 1G
Vfbp fbp xp {swing/2}
Rfbn outn fbn 1G
Vfbn fbn xn {-swing/2}
Clp outp 0 410f
Cln outn 0 410f

Xdut vdd 0 xp xn outp outn outp outn vocm vbp vbpc vfold vbn icm ota_core

.control
set num_threads=1
foreach level 0 -0.3 0.3
  alterparam swing=$level
  reset
  op
  let outd = v(outp)-v(outn)
  let outc = (v(outp)+v(outn))/2
  print outd outc v(xdut.xota.foldp) v(xdut.xota.foldn) v(vfold) v(xdut.xota.gatep) v(xdut.xota.gaten) v(xdut.sinkp) v(xdut.tail) v(xdut.xcmfb.sense) v(vbpc) v(vcmi)
  print @n.xdut.xota.xm3.nsg13_lv_pmos[vds] @n.xdut.xota.xm3.nsg13_lv_pmos[vdss] @n.xdut.xota.xm4.nsg13_lv_pmos[vds] @n.xdut.xota.xm5.nsg13_lv_pmos[vds] @n.xdut.xota.xm5.nsg13_lv_pmos[vdss] @n.xdut.xota.xm6.nsg13_lv_pmos[vds] @n.xdut.xota.xm6.nsg13_lv_pmos[vdss]
  ac dec 20 1k 10G
  let gdb = db(v(outp)-v(outn))
  meas ac a0_db find gdb at=1k
  meas ac fu_hz when gdb=0
end
.endc
.end
