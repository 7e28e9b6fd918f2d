* feedback loop stability
.include ../cells/biasgen.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/core.spice
.include ../cells/adder.spice
.include ../cells/cdac4.spice
.include ../cells/strongarm.spice

* supplies, bias current and references
vdd vdda 0 {vdd}
iib vdda ibias 10u
rib vdda ibias 100meg
vcmsrc vcms 0 0.6
rcm vcms vcm 50

* control lines, held in the integrator 1 phase to start
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst ph_rst 0 0
vrstb ph_rstb 0 {vdd}
vi1 ph_i1 0 {vdd}
vi1b ph_i1b 0 0
vi2 ph_i2 0 0
vi2b ph_i2b 0 {vdd}

xbias ibias pd pdb vcmi iadd vbp vbpc vbn vbcm vdda 0 biasgen
vadd iadd addload 0
radd vdda addload 60k
xcore s1p s1n x1pc x1nc s2p s2n x2pc x2nc vcmi vcm ph_i1 ph_i1b ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbn vbcm vdda 0 core

* loop break at the integrator outputs, differential injection
vt1p x1pc x1p dc 0 ac 0
vt1n x1nc x1n dc 0 ac 0
it1p 0 x1pc dc 0 ac 0
it1n 0 x1nc dc 0 ac 0
vt2p x2pc x2p dc 0 ac 0
vt2n x2nc x2n dc 0 ac 0
it2p 0 x2pc dc 0 ac 0
it2n 0 x2nc dc 0 ac 0

* integrator 1 network: Cs1, Ci1 through its plate switch, DAC and offset plates, x1 loads Cs2 and Ca1
xcs1p s1p vcm cap_cmim w=18.2u l=18.2u
xcs1n s1n vcm cap_cmim w=18.2u l=18.2u
xci1p i1p x1p cap_cmim w=18.2u l=18.2u
xci1n i1n x1n cap_cmim w=18.2u l=18.2u
xsi1p i1p ph_i1 s1p 0 sg13_lv_nmos w=30u l=0.13u ng=4 as=4.5p ad=4.5p ps=34u pd=34u
xsi1n i1n ph_i1 s1n 0 sg13_lv_nmos w=30u l=0.13u ng=4 as=4.5p ad=4.5p ps=34u pd=34u
xcd1p s1p vcm cap_cmim w=18.8u l=18.8u
xcd1n s1n vcm cap_cmim w=18.8u l=18.8u
xl1p x1p 0 cap_cmim w=13.1u l=13.1u
xl1n x1n 0 cap_cmim w=13.1u l=13.1u

* integrator 2 network: Cs2, Ci2 through its plate switch, x2 loads from the pin and Ca2
xcs2p s2p vcm cap_cmim w=11.5u l=11.5u
xcs2n s2n vcm cap_cmim w=11.5u l=11.5u
xci2p i2p x2p cap_cmim w=11.5u l=11.5u
xci2n i2n x2n cap_cmim w=11.5u l=11.5u
xsi2p i2p ph_i2 s2p 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=1.8p ad=1.8p ps=15u pd=15u
xsi2n i2n ph_i2 s2n 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=1.8p ad=1.8p ps=15u pd=15u
xl2p x2p 0 cap_cmim w=13.6u l=13.6u
xl2n x2n 0 cap_cmim w=13.6u l=13.6u

* DC operating point of the switched nodes
* The SC CMFB and the floating integrator nodes have no DC path. 10 Mohm
* elements give them the voltages they reach in operation and vanish above
* 1 MHz: cmc gets vbcm plus the output common-mode error, as the CMFB settles
* to, and each integrator is closed at DC by a unity-gain path. The integrating plates
* follow their summing nodes at DC while their switches are open.
bcm cmdc 0 v = v(vbcm) + (v(xcore.outp) + v(xcore.outn))/2 - v(vcm)
rcmdc cmdc xcore.cmc 10meg
bf1p f1p 0 v = v(vcmi) + (v(x1p) - v(x1n))/2
bf1n f1n 0 v = v(vcmi) - (v(x1p) - v(x1n))/2
bf2p f2p 0 v = v(vcmi) + (v(x2p) - v(x2n))/2
bf2n f2n 0 v = v(vcmi) - (v(x2p) - v(x2n))/2
rf1p f1p s1p 10meg
rf1n f1n s1n 10meg
rf2p f2p s2p 10meg
rf2n f2n s2n 10meg
rfi1p i1p s1p 10meg
rfi1n i1n s1n 10meg
rfi2p i2p s2p 10meg
rfi2n i2n s2n 10meg
rx1p x1p vcm 10meg
rx1n x1n vcm 10meg
rx2p x2p vcm 10meg
rx2n x2n vcm 10meg

* common-mode loop probe: 1 F couplings, so that the DC point is untouched
vcmt cmt 0 dc 0 ac 0
ccmt cmt xcore.cmc 1
vgop gop 0 dc 0
vgon gon 0 dc 0
ccop gop xcore.outp 1e-18
ccon gon xcore.outn 1e-18

.csparam vsup={vdd}


* adder loops in the summing phase; its instances and nodes carry a_
* supplies, references and bias
va_ss vssa 0 0
va_cm a_vcm 0 0.6
va_rp a_vrefp 0 0.95
va_rn a_vrefn 0 0.25
ia_bias vdda a_ibias 10u
va_pd a_pd 0 0
va_pdb a_pdb 0 {vdd}
xa_bias a_ibias a_pd a_pdb a_vcmi a_iadd a_vbp a_vbpc a_vbnc a_vbcm vdda vssa biasgen

* amplifier, with a probe in series with each loop
* Each probe sits between an amplifier input (x side) and the node that the network drives (y side).
xa_ota a_snx a_spx a_ap a_an a_cmx a_vbn a_iadd a_pd a_pdb a_gfn a_gfnx a_gfp a_gfp vdda vssa adder_ota
va_tp a_spx a_sp dc 0 ac 0
va_tn a_snx a_sn dc 0 ac 0
ia_tp 0 a_spx dc 0 ac 0
ia_tn 0 a_snx dc 0 ac 0
va_tc a_cmx a_cmc dc 0 ac 0
ia_tc 0 a_cmx dc 0 ac 0
va_tg a_gfnx a_gfn dc 0 ac 0
ia_tg 0 a_gfnx dc 0 ac 0

* summing network as in ph_add, copied from the cell
Xa_CA0P a_bp0 a_sp cap_cmim w=4.4u l=4.4u
Xa_CA0N a_bn0 a_sn cap_cmim w=4.4u l=4.4u
Xa_CA1P0 a_bp1 a_sp cap_cmim w=4.4u l=4.4u
Xa_CA1P1 a_bp1 a_sp cap_cmim w=4.4u l=4.4u
Xa_CA1N0 a_bn1 a_sn cap_cmim w=4.4u l=4.4u
Xa_CA1N1 a_bn1 a_sn cap_cmim w=4.4u l=4.4u
Xa_CA2P a_bp2 a_sp cap_cmim w=4.4u l=4.4u
Xa_CA2N a_bn2 a_sn cap_cmim w=4.4u l=4.4u
xa_ma0p a_bp0 a_ga a_vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa_ma0n a_bn0 a_ga a_vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa_ma1p a_bp1 a_ga a_vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa_ma1n a_bn1 a_ga a_vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa_ma2p a_bp2 a_ga a_vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xa_ma2n a_bn2 a_ga a_vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xa_CFP0 a_sp a_ap cap_cmim w=4.4u l=4.4u
Xa_CFP1 a_sp a_ap cap_cmim w=4.4u l=4.4u
Xa_CFP2 a_sp a_ap cap_cmim w=4.4u l=4.4u
Xa_CFN0 a_sn a_an cap_cmim w=4.4u l=4.4u
Xa_CFN1 a_sn a_an cap_cmim w=4.4u l=4.4u
Xa_CFN2 a_sn a_an cap_cmim w=4.4u l=4.4u
Xa_CCP a_ap a_cmc cap_cmim w=5u l=5u
Xa_CCN a_an a_cmc cap_cmim w=5u l=5u

* open reset switches and wire loads, as in the cell
xa_mrsp a_sp vssa a_vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xa_mrsn a_sn vssa a_vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xa_mrap a_ap vssa a_vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xa_mran a_an vssa a_vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xa_mrc a_cmc vssa a_vbn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xa_w1 a_sp vssa cparasitic c=5f
xa_w2 a_sn vssa cparasitic c=5f
xa_w3 a_ap vssa cparasitic c=5f
xa_w4 a_an vssa cparasitic c=5f
xa_w5 a_cmc vssa cparasitic c=2f

* bootstrapped gate lines at their tracking level
va_ga a_ga 0 {vdd + 0.6}
va_gb xa_dac.gb 0 {vdd + 0.6}

* quantizer load, DAC tracking with its bottom plates on vcm, comparator in reset
xa_dac a_ap a_an a_topp a_topn vdda vssa vssa vssa vssa vssa vssa vssa vdda vdda vdda vdda vdda vdda a_vrefp a_vrefn a_vcm a_smp vdda vssa cdac4
xa_cmp a_topp a_topn vssa a_smp a_cmp_p a_cmp_n a_cmp_rdy vdda vssa strongarm

* bias paths for the floating nodes
* In the cell the reset sets these nodes every period. Here 1 Gohm paths hold them,
* and the common-mode one drives cmc to the level that puts the outputs at vcm.
ra_sp a_sp a_vcmi 1G
ra_sn a_sn a_vcmi 1G
ea_cm a_cmset 0 value={v(a_vbn) + 100*(0.5*(v(a_ap) + v(a_an)) - 0.6)}
ra_cm a_cmset a_cmc 1G

* local loops: cascode regulation of both OTAs and the bias generator's replica
* Each loop is broken on one side only, in its own copy with its own bias generator.
* The OTAs are closed at unity gain by ideal sources, their common mode is set at DC.
il_bias vdda l_ibias 10u
vl_pd l_pd 0 0
vl_pdb l_pdb 0 {vdd}
xl_bias l_ibias l_pd l_pdb l_vcmi l_iadd l_vbp l_vbpc l_vbn l_vbcm l_vbcmx vdda vssa biasgen_core
vl_tr l_vbcmx l_vbcm dc 0 ac 0
il_tr 0 l_vbcmx dc 0 ac 0

* shared OTA with its integrator 1 load, regulation loop broken at gbp
xl_ota l_inp l_inn l_outp l_outn l_cmc l_vbp l_vbn l_gbp l_gbpx l_gbn l_gbn vdda vssa ota_amp
vl_tg l_gbpx l_gbp dc 0 ac 0
il_tg 0 l_gbpx dc 0 ac 0
bl_inn l_inn 0 v = v(l_vcmi) + (v(l_outp) - v(l_outn))/2
bl_inp l_inp 0 v = v(l_vcmi) - (v(l_outp) - v(l_outn))/2
bl_cm l_cmdc 0 v = v(l_vbcm) + (v(l_outp) + v(l_outn))/2 - 0.6
rl_cm l_cmdc l_cmc 1meg
xl_cop l_outp vssa cap_cmim w=25.8u l=25.8u
xl_con l_outn vssa cap_cmim w=25.8u l=25.8u



.control
set num_threads=1
echo stability: shared OTA loops

* integrator 1 loop: Tian's voltage and current injections
alter vt1p acmag = 1
alter vt1n acmag = 1
alter vt1n acphase = 180
ac dec 20 1meg 5g
let va = v(x1pc)
let ia = i(vt1p)
alter vt1p acmag = 0
alter vt1n acmag = 0
alter it1p acmag = 1
alter it1n acmag = 1
alter it1n acphase = 180
ac dec 20 1meg 5g
let loop = -1/(1 - 1/(2*(ac1.ia*v(x1pc) - ac1.va*i(vt1p)) + ac1.va + i(vt1p)))
let mag = db(loop)
let ph = 180/pi*cph(loop)
let ugf = 0
let phu = 999
meas ac ugf when mag=0 fall=1
meas ac phu find ph when mag=0 fall=1
let pm_int1_deg = 180 + phu
if phu = 999
  echo int1: no unity-gain crossing found
  let pm_int1_deg = -999
end
let m0 = mag[0]
echo int1: loop gain $&m0 dB at 1 MHz, unity gain at $&ugf Hz
alter it1p acmag = 0
alter it1n acmag = 0
print pm_int1_deg

* integrator 2 loop
alter vi1 dc = 0
alter vi1b dc = $&vsup
alter vi2 dc = $&vsup
alter vi2b dc = 0
alter vt2p acmag = 1
alter vt2n acmag = 1
alter vt2n acphase = 180
ac dec 20 1meg 5g
let va = v(x2pc)
let ia = i(vt2p)
alter vt2p acmag = 0
alter vt2n acmag = 0
alter it2p acmag = 1
alter it2n acmag = 1
alter it2n acphase = 180
ac dec 20 1meg 5g
let loop = -1/(1 - 1/(2*(ac3.ia*v(x2pc) - ac3.va*i(vt2p)) + ac3.va + i(vt2p)))
let mag = db(loop)
let ph = 180/pi*cph(loop)
let ugf = 0
let phu = 999
meas ac ugf when mag=0 fall=1
meas ac phu find ph when mag=0 fall=1
let pm_int2_deg = 180 + phu
if phu = 999
  echo int2: no unity-gain crossing found
  let pm_int2_deg = -999
end
let m0 = mag[0]
echo int2: loop gain $&m0 dB at 1 MHz, unity gain at $&ugf Hz
alter it2p acmag = 0
alter it2n acmag = 0
print pm_int2_deg

* common-mode loop, broken at cmc in the integrator 1 phase
* cmc is driven through 1 F. With the outputs free the probe current is
* ia = Y - Yc*vocm, with the outputs held by 1 F it is ib = Y, where Y is
* the whole cmc admittance and Yc the part through the sense capacitors.
* The return ratio is then Yc*(-vocm)/Y = ia/ib - 1.
alter vi2 dc = 0
alter vi2b dc = $&vsup
alter vi1 dc = $&vsup
alter vi1b dc = 0
alter vcmt acmag = 1
ac dec 20 1meg 5g
let ia = i(vcmt)
alter ccop c = 1
alter ccon c = 1
ac dec 20 1meg 5g
let loop = ac5.ia/i(vcmt) - 1
let mag = db(loop)
let ph = 180/pi*cph(loop)
let ugf = 0
let phu = 999
meas ac ugf when mag=0 fall=1
meas ac phu find ph when mag=0 fall=1
let pm_cmfb_shared_deg = 180 + phu
if phu = 999
  echo cmfb: no unity-gain crossing found
  let pm_cmfb_shared_deg = -999
end
let m0 = mag[0]
echo cmfb: loop gain $&m0 dB at 1 MHz, unity gain at $&ugf Hz
alter vcmt acmag = 0
alter ccop c = 1e-18
alter ccon c = 1e-18
print pm_cmfb_shared_deg

* adder loops
* differential loop, voltage injection
echo "stability: adder differential loop, voltage injection"
alter va_tp acmag=0.5
alter va_tn acmag=-0.5
ac dec 40 10k 20g
let tv = -(v(a_sp) - v(a_sn))/(v(a_spx) - v(a_snx))
alter va_tp acmag=0
alter va_tn acmag=0

* differential loop, current injection
echo "stability: adder differential loop, current injection"
alter ia_tp acmag=0.5
alter ia_tn acmag=-0.5
ac dec 40 10k 20g
let iy = i(va_tp) - i(va_tn)
let ti = iy/(1 - iy)
let t_dm = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
alter ia_tp acmag=0
alter ia_tn acmag=0

* common-mode loop, both injections
echo "stability: adder common-mode loop"
alter va_tc acmag=1
ac dec 40 10k 20g
let tv = -v(a_cmc)/v(a_cmx)
alter va_tc acmag=0
alter ia_tc acmag=1
ac dec 40 10k 20g
let iy = i(va_tc)
let ti = iy/(1 - iy)
let t_cm = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
alter ia_tc acmag=0

* unity-gain crossing and phase margin
let mag = abs(ac8.t_dm)
let ph = 180/pi*cph(ac8.t_dm)
meas ac ugf_dm when mag=1 fall=1
meas ac ph_dm find ph at=ugf_dm
let pm_adder_deg = 180 + ph_dm
let dc_dm = db(mag[0])
let mag = abs(t_cm)
let ph = 180/pi*cph(t_cm)
meas ac ugf_cm when mag=1 fall=1
meas ac ph_cm find ph at=ugf_cm
let pm_cmfb_adder_deg = 180 + ph_cm
let ugf_dm_mhz = ugf_dm/1e6
let ugf_cm_mhz = ugf_cm/1e6
echo "adder_loop_gain_db = $&dc_dm"
echo "ugf_adder_mhz = $&ugf_dm_mhz"
echo "ugf_cmfb_adder_mhz = $&ugf_cm_mhz"
echo "pm_adder_deg = $&pm_adder_deg"
echo "pm_cmfb_adder_deg = $&pm_cmfb_adder_deg"

* local loops, Middlebrook's voltage and current injections
echo "stability: local loops"
set pm_local = 999

* bias generator's replica loop
alter vl_tr acmag = 1
ac dec 20 100k 50g
let tv = -v(l_vbcm)/v(l_vbcmx)
alter vl_tr acmag = 0
alter il_tr acmag = 1
ac dec 20 100k 50g
let iy = i(vl_tr)
let ti = iy/(1 - iy)
let t_replica = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
alter il_tr acmag = 0
let mag = abs(t_replica)
let ph = 180/pi*cph(t_replica)
let ugf_replica = -1
let ph_replica = 999
meas ac ugf_replica when mag=1 fall=1
meas ac ph_replica find ph at=ugf_replica
let pm_replica_deg = 180 + ph_replica
if ugf_replica < 0 | ph_replica = 999
  echo "replica: no unity-gain crossing found"
  let pm_replica_deg = -999
end
let dc_replica = db(mag[0])
let ugf_replica_mhz = ugf_replica/1e6
echo "replica: loop gain $&dc_replica dB at 100 kHz, unity gain at $&ugf_replica_mhz MHz"
echo "pm_replica_deg = $&pm_replica_deg"
set pm_this = $&pm_replica_deg
if $pm_this < $pm_local
  set pm_local = $pm_this
end

* cascode regulation of the shared OTA
alter vl_tg acmag = 1
ac dec 20 100k 50g
let tv = -v(l_gbp)/v(l_gbpx)
alter vl_tg acmag = 0
alter il_tg acmag = 1
ac dec 20 100k 50g
let iy = i(vl_tg)
let ti = iy/(1 - iy)
let t_reg_shared = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
alter il_tg acmag = 0
let mag = abs(t_reg_shared)
let ph = 180/pi*cph(t_reg_shared)
let ugf_reg_shared = -1
let ph_reg_shared = 999
meas ac ugf_reg_shared when mag=1 fall=1
meas ac ph_reg_shared find ph at=ugf_reg_shared
let pm_reg_shared_deg = 180 + ph_reg_shared
if ugf_reg_shared < 0 | ph_reg_shared = 999
  echo "reg_shared: no unity-gain crossing found"
  let pm_reg_shared_deg = -999
end
let dc_reg_shared = db(mag[0])
let ugf_reg_shared_mhz = ugf_reg_shared/1e6
echo "reg_shared: loop gain $&dc_reg_shared dB at 100 kHz, unity gain at $&ugf_reg_shared_mhz MHz"
echo "pm_reg_shared_deg = $&pm_reg_shared_deg"
set pm_this = $&pm_reg_shared_deg
if $pm_this < $pm_local
  set pm_local = $pm_this
end

* cascode regulation of the adder, one side, in its summing network
alter va_tg acmag = 1
ac dec 20 100k 50g
let tv = -v(a_gfn)/v(a_gfnx)
alter va_tg acmag = 0
alter ia_tg acmag = 1
ac dec 20 100k 50g
let iy = i(va_tg)
let ti = iy/(1 - iy)
let t_reg_adder = (ac15.tv*ti - 1)/(ac15.tv + ti + 2)
alter ia_tg acmag = 0
let mag = abs(t_reg_adder)
let ph = 180/pi*cph(t_reg_adder)
let ugf_reg_adder = -1
let ph_reg_adder = 999
meas ac ugf_reg_adder when mag=1 fall=1
meas ac ph_reg_adder find ph at=ugf_reg_adder
let pm_reg_adder_deg = 180 + ph_reg_adder
if ugf_reg_adder < 0 | ph_reg_adder = 999
  echo "reg_adder: no unity-gain crossing found"
  let pm_reg_adder_deg = -999
end
let dc_reg_adder = db(mag[0])
let ugf_reg_adder_mhz = ugf_reg_adder/1e6
echo "reg_adder: loop gain $&dc_reg_adder dB at 100 kHz, unity gain at $&ugf_reg_adder_mhz MHz"
echo "pm_reg_adder_deg = $&pm_reg_adder_deg"
set pm_this = $&pm_reg_adder_deg
if $pm_this < $pm_local
  set pm_local = $pm_this
end

echo "pm_local_min_deg = $pm_local"
.endc
.end
