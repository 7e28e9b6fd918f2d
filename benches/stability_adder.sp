* adder loop gain, differential and common mode

.include ../cells/adder.spice
.include ../cells/cdac4.spice
.include ../cells/strongarm.spice
.include ../cells/biasgen.spice

* supplies, references and bias
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 0.6
vrp vrefp 0 0.95
vrn vrefn 0 0.25
ibias vdda ibias 10u
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ibias pd pdb vcmi iadd vbp vbpc vbnc vbcm vdda vssa biasgen

* amplifier, with a probe in series with each loop
* Each probe sits between an amplifier input (x side) and the node that the network drives (y side).
xota snx spx ap an cmx vbn iadd pd pdb vdda vssa adder_ota
vtp spx sp dc 0 ac 0
vtn snx sn dc 0 ac 0
itp 0 spx dc 0 ac 0
itn 0 snx dc 0 ac 0
vtc cmx cmc dc 0 ac 0
itc 0 cmx dc 0 ac 0

* summing network as in ph_add, copied from the cell
XCA0P bp0 sp cap_cmim w=4.4u l=4.4u
XCA0N bn0 sn cap_cmim w=4.4u l=4.4u
XCA1P0 bp1 sp cap_cmim w=4.4u l=4.4u
XCA1P1 bp1 sp cap_cmim w=4.4u l=4.4u
XCA1N0 bn1 sn cap_cmim w=4.4u l=4.4u
XCA1N1 bn1 sn cap_cmim w=4.4u l=4.4u
XCA2P bp2 sp cap_cmim w=4.4u l=4.4u
XCA2N bn2 sn cap_cmim w=4.4u l=4.4u
xma0p bp0 ga vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma0n bn0 ga vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma1p bp1 ga vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma1n bn1 ga vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma2p bp2 ga vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma2n bn2 ga vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCFP0 sp ap cap_cmim w=4.4u l=4.4u
XCFP1 sp ap cap_cmim w=4.4u l=4.4u
XCFP2 sp ap cap_cmim w=4.4u l=4.4u
XCFN0 sn an cap_cmim w=4.4u l=4.4u
XCFN1 sn an cap_cmim w=4.4u l=4.4u
XCFN2 sn an cap_cmim w=4.4u l=4.4u
XCCP ap cmc cap_cmim w=5u l=5u
XCCN an cmc cap_cmim w=5u l=5u

* open reset switches and wire loads, as in the cell
xmrsp sp vssa vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrsn sn vssa vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrap ap vssa vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmran an vssa vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmrc cmc vssa vbn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xw1 sp vssa cparasitic c=5f
xw2 sn vssa cparasitic c=5f
xw3 ap vssa cparasitic c=5f
xw4 an vssa cparasitic c=5f
xw5 cmc vssa cparasitic c=2f

* bootstrapped gate lines at their tracking level
vga ga 0 {vdd + 0.6}
vgb xdac.gb 0 {vdd + 0.6}

* quantizer load, DAC tracking with its bottom plates on vcm, comparator in reset
xdac ap an topp topn vdda vssa vssa vssa vssa vssa vssa vssa vdda vdda vdda vdda vdda vdda
+ vrefp vrefn vcm vdda vssa cdac4
xcmp topp topn vssa cmp_p cmp_n cmp_rdy vdda vssa strongarm

* bias paths for the floating nodes
* In the cell the reset sets these nodes every period. Here 1 Gohm paths hold them,
* and the common-mode one drives cmc to the level that puts the outputs at vcm.
rsp sp vcmi 1G
rsn sn vcmi 1G
ecm cmset 0 value={v(vbn) + 100*(0.5*(v(ap) + v(an)) - 0.6)}
rcm cmset cmc 1G

.control
set num_threads=1

* differential loop, voltage injection
echo "stability_adder: differential loop, voltage injection"
alter vtp acmag=0.5
alter vtn acmag=-0.5
ac dec 40 10k 20g
let tv = -(v(sp) - v(sn))/(v(spx) - v(snx))
alter vtp acmag=0
alter vtn acmag=0

* differential loop, current injection
echo "stability_adder: differential loop, current injection"
alter itp acmag=0.5
alter itn acmag=-0.5
ac dec 40 10k 20g
let iy = i(vtp) - i(vtn)
let ti = iy/(1 - iy)
let t_dm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter itp acmag=0
alter itn acmag=0

* common-mode loop, both injections
echo "stability_adder: common-mode loop"
alter vtc acmag=1
ac dec 40 10k 20g
let tv = -v(cmc)/v(cmx)
alter vtc acmag=0
alter itc acmag=1
ac dec 40 10k 20g
let iy = i(vtc)
let ti = iy/(1 - iy)
let t_cm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

* unity-gain crossing and phase margin
let mag = abs(ac2.t_dm)
let ph = 180/pi*cph(ac2.t_dm)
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
.endc
.end
