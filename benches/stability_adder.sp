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

* amplifier with both loops opened by probes
xota sng spg ap an cmg vbn iadd pd pdb vdda vssa adder_ota
vtp spg sp dc 0 ac 0
vtn sng sn dc 0 ac 0
itp 0 spg dc 0 ac 0
itn 0 sng dc 0 ac 0
vtc cmg cmc dc 0 ac 0
itc 0 cmg dc 0 ac 0

* summing network as in ph_add, input plates on vcm
XCA0P sp vcm cap_cmim w=4.4u l=4.4u
XCA1P0 sp vcm cap_cmim w=4.4u l=4.4u
XCA1P1 sp vcm cap_cmim w=4.4u l=4.4u
XCA2P sp vcm cap_cmim w=4.4u l=4.4u
XCA0N sn vcm cap_cmim w=4.4u l=4.4u
XCA1N0 sn vcm cap_cmim w=4.4u l=4.4u
XCA1N1 sn vcm cap_cmim w=4.4u l=4.4u
XCA2N sn vcm cap_cmim w=4.4u l=4.4u
XCFP0 sp ap cap_cmim w=4.4u l=4.4u
XCFP1 sp ap cap_cmim w=4.4u l=4.4u
XCFP2 sp ap cap_cmim w=4.4u l=4.4u
XCFN0 sn an cap_cmim w=4.4u l=4.4u
XCFN1 sn an cap_cmim w=4.4u l=4.4u
XCFN2 sn an cap_cmim w=4.4u l=4.4u
XCCP ap cmc cap_cmim w=5.8u l=5.8u
XCCN an cmc cap_cmim w=5.8u l=5.8u

* wire loads and open reset switches, as in the cell
xw1 sp vssa cparasitic c=7f
xw2 sn vssa cparasitic c=7f
xw3 ap vssa cparasitic c=9f
xw4 an vssa cparasitic c=9f
xw5 cmc vssa cparasitic c=3f

* quantizer load, DAC tracking and comparator in reset
xdac ap an topp topn vdda vssa vssa vssa vssa vssa vssa vssa vdda vdda vdda vdda vdda vdda
+ vrefp vrefn vcm vdda vssa cdac4
xcmp topp topn vssa cmp_p cmp_n cmp_rdy vdda vssa strongarm

* DC paths for the floating nodes
* They stand in for the reset that sets these nodes in every period, and are open above 10 kHz.
rsp sp vcmi 1G
rsn sn vcmi 1G
ecm cmset 0 value={v(vbn) + 100*(0.5*(v(ap) + v(an)) - v(vcm))}
rcm cmset cmc 1G

.control
set num_threads=1
echo "stability_adder: differential loop"

* differential loop, voltage then current injection
alter vtp acmag=0.5
alter vtn acmag=-0.5
ac dec 40 100k 20g
let vx = v(spg) - v(sng)
let vy = v(sp) - v(sn)
let tv_dm = -vy/vx
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=0.5
alter itn acmag=-0.5
ac dec 40 100k 20g
let iy = i(vtp) - i(vtn)
let ix = 1 - iy
let ti_dm = iy/ix
let t_dm = (ac1.tv_dm*ti_dm - 1)/(ac1.tv_dm + ti_dm + 2)
alter itp acmag=0
alter itn acmag=0

* common-mode loop
echo "stability_adder: common-mode loop"
alter vtc acmag=1
ac dec 40 100k 20g
let tv_cm = -v(cmc)/v(cmg)
alter vtc acmag=0
alter itc acmag=1
ac dec 40 100k 20g
let iy = i(vtc)
let ix = 1 - iy
let ti_cm = iy/ix
let t_cm = (ac3.tv_cm*ti_cm - 1)/(ac3.tv_cm + ti_cm + 2)

* phase margin at the unity-gain crossing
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
