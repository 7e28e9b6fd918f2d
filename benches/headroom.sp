gopshare saturation headroom of both OTAs
.include ../cells/biasgen.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/core.spice
.include ../cells/adder.spice

* supplies, bias current and references
vdd vdda 0 {vdd}
iib vdda ibias 10u
rib vdda ibias 100meg
vcm vcm 0 0.6
vpd pd 0 0
vpdb pdb 0 {vdd}

* shared core held in the integrator 1 phase
vi1 ph_i1 0 {vdd}
vi1b ph_i1b 0 0
vi2 ph_i2 0 0
vi2b ph_i2b 0 {vdd}
vrst ph_rst 0 0
vrstb ph_rstb 0 {vdd}
xbias ibias pd pdb vcmi iadd vbp vbpc vbn vbcm vdda 0 biasgen
xcore s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1 ph_i1b ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbn vbcm vdda 0 core

* DC state of the switched loops
* Unity feedback from x1 to the OTA input, offset by the wanted differential output vd.
* cmc follows the SC CMFB's steady state, vbcm plus the output common-mode error.
vd vd 0 0
bfp s1p 0 v = v(vcmi) + (v(x1p) - v(x1n) - v(vd))/2
bfn s1n 0 v = v(vcmi) - (v(x1p) - v(x1n) - v(vd))/2
bcm cmdc 0 v = v(vbcm) + (v(x1p) + v(x1n))/2 - v(vcm)
rcm cmdc xcore.cmc 1meg
rs2p s2p vcmi 1meg
rs2n s2n vcmi 1meg
rx2p x2p vcm 1meg
rx2n x2n vcm 1meg

* adder amplifier with its own bias generator, same feedback
xabias ibias2 pd pdb vcmi2 iadd2 vbp2 vbpc2 vbn2 vbcm2 vdda 0 biasgen
iib2 vdda ibias2 10u
rib2 vdda ibias2 100meg
xaota asn asp aop aon acmc avbn iadd2 pd pdb agfn agfn agfp agfp vdda 0 adder_ota
bafp asp 0 v = v(vcmi2) + (v(aop) - v(aon) - v(vd))/2
bafn asn 0 v = v(vcmi2) - (v(aop) - v(aon) - v(vd))/2
bacm acmdc 0 v = v(avbn) + 10*((v(aop) + v(aon))/2 - v(vcm))
racm acmdc acmc 1meg

.control
set num_threads=1
echo "headroom: VDS - VDSAT in mV at -0.15 V, 0 V and +0.15 V differential output"
save v(x1p) v(x1n) v(s1p) v(s1n) v(aop) v(aon) v(vcm) i(vdd)
+ @n.xcore.xota.xamp.xmin1.nsg13_lv_pmos[gm] @n.xcore.xota.xamp.xmin2.nsg13_lv_pmos[gm]
+ @n.xcore.xota.xamp.xmtail.nsg13_lv_pmos[vds] @n.xcore.xota.xamp.xmtail.nsg13_lv_pmos[vdss]
+ @n.xcore.xota.xamp.xmin1.nsg13_lv_pmos[vds] @n.xcore.xota.xamp.xmin1.nsg13_lv_pmos[vdss]
+ @n.xcore.xota.xamp.xmin2.nsg13_lv_pmos[vds] @n.xcore.xota.xamp.xmin2.nsg13_lv_pmos[vdss]
+ @n.xcore.xota.xamp.xmptp.nsg13_lv_pmos[vds] @n.xcore.xota.xamp.xmptp.nsg13_lv_pmos[vdss]
+ @n.xcore.xota.xamp.xmptn.nsg13_lv_pmos[vds] @n.xcore.xota.xamp.xmptn.nsg13_lv_pmos[vdss]
+ @n.xcore.xota.xamp.xmncp.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmncp.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmncn.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmncn.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmbfp.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmbfp.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmbfn.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmbfn.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmbcp.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmbcp.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmbcn.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmbcn.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmgp.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmgp.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmgn.nsg13_lv_nmos[vds] @n.xcore.xota.xamp.xmgn.nsg13_lv_nmos[vdss]
+ @n.xcore.xota.xamp.xmglp.nsg13_lv_pmos[vds] @n.xcore.xota.xamp.xmglp.nsg13_lv_pmos[vdss]
+ @n.xcore.xota.xamp.xmgln.nsg13_lv_pmos[vds] @n.xcore.xota.xamp.xmgln.nsg13_lv_pmos[vdss]
+ @n.xaota.xmtail.nsg13_lv_pmos[vds] @n.xaota.xmtail.nsg13_lv_pmos[vdss]
+ @n.xaota.xmin1.nsg13_lv_pmos[vds] @n.xaota.xmin1.nsg13_lv_pmos[vdss]
+ @n.xaota.xmin2.nsg13_lv_pmos[vds] @n.xaota.xmin2.nsg13_lv_pmos[vdss]
+ @n.xaota.xmtn.nsg13_lv_pmos[vds] @n.xaota.xmtn.nsg13_lv_pmos[vdss]
+ @n.xaota.xmtp.nsg13_lv_pmos[vds] @n.xaota.xmtp.nsg13_lv_pmos[vdss]
+ @n.xaota.xmcn1.nsg13_lv_nmos[vds] @n.xaota.xmcn1.nsg13_lv_nmos[vdss]
+ @n.xaota.xmcn2.nsg13_lv_nmos[vds] @n.xaota.xmcn2.nsg13_lv_nmos[vdss]
+ @n.xaota.xmsn.nsg13_lv_nmos[vds] @n.xaota.xmsn.nsg13_lv_nmos[vdss]
+ @n.xaota.xmsp.nsg13_lv_nmos[vds] @n.xaota.xmsp.nsg13_lv_nmos[vdss]
+ @n.xaota.xmgn1.nsg13_lv_nmos[vds] @n.xaota.xmgn1.nsg13_lv_nmos[vdss]
+ @n.xaota.xmgn2.nsg13_lv_nmos[vds] @n.xaota.xmgn2.nsg13_lv_nmos[vdss]
+ @n.xaota.xmgl1.nsg13_lv_pmos[vds] @n.xaota.xmgl1.nsg13_lv_pmos[vdss]
+ @n.xaota.xmgl2.nsg13_lv_pmos[vds] @n.xaota.xmgl2.nsg13_lv_pmos[vdss]
dc vd -0.15 0.15 0.15

* output levels
let od = v(x1p) - v(x1n)
let cm = 1000*((v(x1p) + v(x1n))/2 - v(vcm))
let acm = 1000*((v(aop) + v(aon))/2 - v(vcm))
let id = v(s1n) - v(s1p)
let dc_gain_db = db((od[2] - od[0])/(id[2] - id[0]))
let gm1 = @n.xcore.xota.xamp.xmin1.nsg13_lv_pmos[gm]
let gm2 = @n.xcore.xota.xamp.xmin2.nsg13_lv_pmos[gm]
let gm_in_ms = 1000*min(gm1[1], gm2[1])
echo shared differential output $&od V
echo shared common mode from vcm $&cm mV
echo adder common mode from vcm $&acm mV

* VDS - VDSAT per device, each in its own polarity
let min_shared = 1e9
let min_adder = 1e9

* shared OTA
let m = 1000*(abs(@n.xcore.xota.xamp.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xamp.xmtail.nsg13_lv_pmos[vdss]))
echo shared xmtail $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmin1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xamp.xmin1.nsg13_lv_pmos[vdss]))
echo shared xmin1 $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmin2.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xamp.xmin2.nsg13_lv_pmos[vdss]))
echo shared xmin2 $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmptp.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xamp.xmptp.nsg13_lv_pmos[vdss]))
echo shared xmptp $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmptn.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xamp.xmptn.nsg13_lv_pmos[vdss]))
echo shared xmptn $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmncp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmncp.nsg13_lv_nmos[vdss]))
echo shared xmncp $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmncn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmncn.nsg13_lv_nmos[vdss]))
echo shared xmncn $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmbfp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmbfp.nsg13_lv_nmos[vdss]))
echo shared xmbfp $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmbfn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmbfn.nsg13_lv_nmos[vdss]))
echo shared xmbfn $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmbcp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmbcp.nsg13_lv_nmos[vdss]))
echo shared xmbcp $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmbcn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmbcn.nsg13_lv_nmos[vdss]))
echo shared xmbcn $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmgp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmgp.nsg13_lv_nmos[vdss]))
echo shared xmgp $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmgn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xamp.xmgn.nsg13_lv_nmos[vdss]))
echo shared xmgn $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmglp.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xamp.xmglp.nsg13_lv_pmos[vdss]))
echo shared xmglp $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end
let m = 1000*(abs(@n.xcore.xota.xamp.xmgln.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xamp.xmgln.nsg13_lv_pmos[vdss]))
echo shared xmgln $&m
if vecmin(m) < min_shared
  let min_shared = vecmin(m)
end

* adder OTA
let m = 1000*(abs(@n.xaota.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xaota.xmtail.nsg13_lv_pmos[vdss]))
echo adder xmtail $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmin1.nsg13_lv_pmos[vds]) - abs(@n.xaota.xmin1.nsg13_lv_pmos[vdss]))
echo adder xmin1 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmin2.nsg13_lv_pmos[vds]) - abs(@n.xaota.xmin2.nsg13_lv_pmos[vdss]))
echo adder xmin2 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmtn.nsg13_lv_pmos[vds]) - abs(@n.xaota.xmtn.nsg13_lv_pmos[vdss]))
echo adder xmtn $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmtp.nsg13_lv_pmos[vds]) - abs(@n.xaota.xmtp.nsg13_lv_pmos[vdss]))
echo adder xmtp $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmcn1.nsg13_lv_nmos[vds]) - abs(@n.xaota.xmcn1.nsg13_lv_nmos[vdss]))
echo adder xmcn1 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmcn2.nsg13_lv_nmos[vds]) - abs(@n.xaota.xmcn2.nsg13_lv_nmos[vdss]))
echo adder xmcn2 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmsn.nsg13_lv_nmos[vds]) - abs(@n.xaota.xmsn.nsg13_lv_nmos[vdss]))
echo adder xmsn $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmsp.nsg13_lv_nmos[vds]) - abs(@n.xaota.xmsp.nsg13_lv_nmos[vdss]))
echo adder xmsp $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmgn1.nsg13_lv_nmos[vds]) - abs(@n.xaota.xmgn1.nsg13_lv_nmos[vdss]))
echo adder xmgn1 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmgn2.nsg13_lv_nmos[vds]) - abs(@n.xaota.xmgn2.nsg13_lv_nmos[vdss]))
echo adder xmgn2 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmgl1.nsg13_lv_pmos[vds]) - abs(@n.xaota.xmgl1.nsg13_lv_pmos[vdss]))
echo adder xmgl1 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end
let m = 1000*(abs(@n.xaota.xmgl2.nsg13_lv_pmos[vds]) - abs(@n.xaota.xmgl2.nsg13_lv_pmos[vdss]))
echo adder xmgl2 $&m
if vecmin(m) < min_adder
  let min_adder = vecmin(m)
end

let headroom_min_mv = min_shared
let adder_headroom_min_mv = min_adder
let ota_cm_dc_mv = abs(cm[1])
print headroom_min_mv adder_headroom_min_mv ota_cm_dc_mv dc_gain_db gm_in_ms
.endc
.end
