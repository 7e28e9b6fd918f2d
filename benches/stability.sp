* feedback loop stability
.include ../cells/biasgen.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/core.spice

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

* integrator 1 network: Cs1, Ci1, DAC and offset plates, x1 loads Cs2 and Ca1
xcs1p s1p vcm cap_cmim w=18.2u l=18.2u
xcs1n s1n vcm cap_cmim w=18.2u l=18.2u
xci1p s1p x1p cap_cmim w=18.2u l=18.2u
xci1n s1n x1n cap_cmim w=18.2u l=18.2u
xcd1p s1p vcm cap_cmim w=18.8u l=18.8u
xcd1n s1n vcm cap_cmim w=18.8u l=18.8u
xl1p x1p 0 cap_cmim w=13.1u l=13.1u
xl1n x1n 0 cap_cmim w=13.1u l=13.1u

* integrator 2 network: Cs2, Ci2, x2 loads from the pin and Ca2
xcs2p s2p vcm cap_cmim w=11.5u l=11.5u
xcs2n s2n vcm cap_cmim w=11.5u l=11.5u
xci2p s2p x2p cap_cmim w=11.5u l=11.5u
xci2n s2n x2n cap_cmim w=11.5u l=11.5u
xl2p x2p 0 cap_cmim w=13.6u l=13.6u
xl2n x2n 0 cap_cmim w=13.6u l=13.6u

* DC operating point of the switched nodes
* The SC CMFB and the floating integrator nodes have no DC path. 10 Mohm
* elements give them the voltages they reach in operation and vanish above
* 1 MHz: cmc gets vbcm plus the output common-mode error, as the CMFB settles
* to, and each integrator is closed at DC by a unity-gain path.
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
.endc
.end
