* Terminal voltages of the bootstrapped devices

.include ../cells/drivers.spice
.include ../cells/bootswitch.spice
.include ../cells/biasgen.spice
.include ../cells/adder.spice
.include ../cells/cdac4.spice
.include ../cells/int1.spice
.include ../cells/int2.spice

.param slot=1.5625n
.param period={16*slot}
.param t0=0.2n
.param peak=0.375
.param step=20m
.param tflip=10n

* supplies, references and bias
vdd vdda 0 {vdd}
vss vssa 0 0
vcms vcm_s 0 0.6
rcm vcm_s vcm 20
iib vdda ibias 10u
vpd l_pd 0 0

* input at 1.5 times full scale, 50 ohm per side
* The input swaps sign once a period, in the hold phase, so every switch holds one extreme
* while the other comes in. A small step 2 ns into the fourth tracking phase, once the
* sample has settled, gives the tracking time constant.
.param tstep={t0 + 4*period - 2*slot + 2n}
vinp inp_s 0 pwl(0 {0.6+peak} {tflip} {0.6+peak} {tflip+1n} {0.6-peak} {period+tflip} {0.6-peak} {period+tflip+1n} {0.6+peak}
+ {2*period+tflip} {0.6+peak} {2*period+tflip+1n} {0.6-peak} {3*period+tflip} {0.6-peak} {3*period+tflip+1n} {0.6+peak})
vstp inp_t inp_s pwl(0 0 {tstep} 0 {tstep+10p} {step})
vinn inn_s 0 pwl(0 {0.6-peak} {tflip} {0.6-peak} {tflip+1n} {0.6+peak} {period+tflip} {0.6+peak} {period+tflip+1n} {0.6-peak}
+ {2*period+tflip} {0.6-peak} {2*period+tflip+1n} {0.6+peak} {3*period+tflip} {0.6+peak} {3*period+tflip+1n} {0.6-peak})
rsp inp_t inp 50
rsn inn_s inn 50

* integrator states near their overload levels
vx1p x1p 0 0.8
vx1n x1n 0 0.4
vx2p x2p 0 0.8
vx2n x2n 0 0.4

* phase lines at the logic's timing, slot 2 starting at t0
vadd l_add 0 pulse({vdd} 0 {t0+2*slot+50p} 30p 30p {14*slot-30p} {period})
vtrk l_trk 0 pulse(0 {vdd} {t0+14*slot+50p} 30p 30p {2*slot-30p} {period})
vca2 l_ca2 0 pulse(0 {vdd} {t0+2*slot+50p} 30p 30p {4*slot-30p} {period})
vi1 l_i1 0 pulse(0 {vdd} {t0+7*slot+50p} 30p 30p {7*slot-30p} {period})
vi2 l_i2 0 pulse(0 {vdd} {t0+15*slot+50p} 30p 30p {7*slot-30p} {period})
xph vssa l_trk l_i2 l_add l_ca2 l_i1 vssa l_pd
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk pd pdb vdda vssa drvphase

* blocks under test with their loads
xbias ibias pd pdb vcmi iadd vbp vbpc vbnc vbcm vdda vssa biasgen
xbsp inp up ph_trkdb vdda vssa bootswitch
xbsn inn un ph_trkdb vdda vssa bootswitch
xint1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b vssa vdda vdda vssa int1
xint2 x1p x1n s2p s2n x2p x2n x2op x2on vcm vcmi ph_i1 ph_i1d ph_i1db ph_i2 ph_i2b vssa vdda vdda vssa int2
xnsp x2op vssa cap_cmim w=12.9u l=12.9u
xnsn x2on vssa cap_cmim w=12.9u l=12.9u
xadd up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb vdda vssa adder
xdac ap an topp topn ph_add ph_addb vssa vssa vssa vssa vssa vssa vdda vdda vdda vdda vdda vdda
+ vrefp vrefn vcm smp vdda vssa cdac4
vrp vrefp 0 0.95
vrn vrefn 0 0.25

* The quantizer's top plates and the bootstrap nodes float at DC, so every node gets 1 Tohm
* (under 1 pA at these levels) to let the operating point converge at every corner.
.options method=gear reltol=1e-4 rshunt=1e12
* The integrating capacitors' own plates float outside their phases; at ss_cold the
* operating point is not found unless they start from the summing nodes' level.
.ic v(xint1.i1p)=0.3 v(xint1.i1n)=0.3 v(xint2.i2p)=0.3 v(xint2.i2n)=0.3

.control
set num_threads=1
tran 10p 102n

* drain, gate, source and body of every device on a boosted node
set devices = (
+ up xbsp.g inp xbsp.bot xbsp.bot ph_trkdb vssa vssa xbsp.top xbsp.g vdda xbsp.top
+ xbsp.gd ph_trkdb xbsp.bot xbsp.bot xbsp.g vdda xbsp.gd xbsp.bot xbsp.g xbsp.gp xbsp.top xbsp.top
+ xbsp.bot xbsp.g inp xbsp.bot xbsp.gp xbsp.bot ph_trkdb vdda xbsp.gp xbsp.g xbsp.bot xbsp.bot
+ xbsp.gp xbsp.ck xbsp.bot xbsp.bot
+ un xbsn.g inn xbsn.bot xbsn.bot ph_trkdb vssa vssa xbsn.top xbsn.g vdda xbsn.top
+ xbsn.gd ph_trkdb xbsn.bot xbsn.bot xbsn.g vdda xbsn.gd xbsn.bot xbsn.g xbsn.gp xbsn.top xbsn.top
+ xbsn.bot xbsn.g inn xbsn.bot xbsn.gp xbsn.bot ph_trkdb vdda xbsn.gp xbsn.g xbsn.bot xbsn.bot
+ xbsn.gp xbsn.ck xbsn.bot xbsn.bot
+ ap xdac.gb topp vssa an xdac.gb topn vssa xdac.cbb ph_addb vssa vssa
+ xdac.cbt xdac.gb vdda xdac.cbt xdac.gbd ph_addb vssa vssa xdac.gb vdda xdac.gbd vssa
+ xdac.gb ph_addb xdac.cbt xdac.cbt xdac.cbb xdac.gb vcm vssa smp xdac.gb vdda vdda smp xdac.gb vssa vssa
+ xadd.bp0 xadd.ga vcm vssa xadd.bn0 xadd.ga vcm vssa xadd.bp1 xadd.ga vcm vssa
+ xadd.bn1 xadd.ga vcm vssa xadd.bp2 xadd.ga vcm vssa xadd.bn2 xadd.ga vcm vssa
+ xadd.cgb ph_adddb vssa vssa xadd.cgt xadd.ga vdda xadd.cgt xadd.gad ph_adddb vssa vssa
+ xadd.ga vdda xadd.gad vssa xadd.ga ph_adddb xadd.cgt xadd.cgt xadd.cgb xadd.ga vcm vssa
+ ap xadd.gr vcm vssa an xadd.gr vcm vssa xadd.cmc xadd.gr xadd.vbn vssa
+ xadd.crb ph_addd vssa vssa xadd.crt xadd.gr vdda xadd.crt xadd.grd ph_addd vssa vssa
+ xadd.gr vdda xadd.grd vssa xadd.gr ph_addd xadd.crt xadd.crt xadd.crb xadd.gr vcm vssa
+ up xint1.gv vcm vssa un xint1.gv vcm vssa xint1.gvb ph_i1b vssa vssa
+ xint1.gvt xint1.gv vdda xint1.gvt xint1.gvd ph_i1b vssa vssa xint1.gv vdda xint1.gvd vssa
+ xint1.gv ph_i1b xint1.gvt xint1.gvt xint1.gvb xint1.gv vcm vssa
+ xint2.c2p xint2.gw vcm vssa xint2.c2n xint2.gw vcm vssa x2op xint2.gw x2p vssa x2on xint2.gw x2n vssa
+ xint2.gwb ph_i2b vssa vssa xint2.gwt xint2.gw vdda xint2.gwt xint2.gwd ph_i2b vssa vssa
+ xint2.gw vdda xint2.gwd vssa xint2.gw ph_i2b xint2.gwt xint2.gwt xint2.gwb xint2.gw vcm vssa )

* largest voltage between two terminals, after the first period
let tfrom = 25n
let keep = time ge tfrom
let worst = 0
let wdev = 0
let count = 0
let k = 0
let ndev = 69
while k < ndev
  let k = k + 1
  let a = 4*k - 3
  let b = a + 1
  let c = a + 2
  let d = a + 3
  set na = $devices[$&a]
  set nb = $devices[$&b]
  set nc = $devices[$&c]
  set nd = $devices[$&d]
  let pair = vecmax(keep*abs(v($na) - v($nb)))
  let more = vecmax(keep*abs(v($na) - v($nc)))
  if more > pair
    let pair = more
  end
  let more = vecmax(keep*abs(v($na) - v($nd)))
  if more > pair
    let pair = more
  end
  let more = vecmax(keep*abs(v($nb) - v($nc)))
  if more > pair
    let pair = more
  end
  let more = vecmax(keep*abs(v($nb) - v($nd)))
  if more > pair
    let pair = more
  end
  let more = vecmax(keep*abs(v($nc) - v($nd)))
  if more > pair
    let pair = more
  end
  if pair > 1.4
    echo "soa: device $&k, $na $nb $nc $nd, $&pair V"
  end
  if pair > worst
    let worst = pair
    let wdev = k
  end
  let count = count + 1
end
echo "soa: $&count devices checked, worst is device $&wdev"
echo "soa_max_v = $&worst"

* tracking time constant of the p side, 10 to 90 % of the 20 mV step
let tstep = 0.2n + 100n - 2*1.5625n + 2n
meas tran base find v(up) at=$&tstep
let lo = base + 2m
let hi = base + 18m
meas tran t10 when v(up)=$&lo rise=1 td=$&tstep
meas tran t90 when v(up)=$&hi rise=1 td=$&tstep
let tau = (t90 - t10)/ln(9)*1e9
echo "track_tau_ns = $&tau"
.endc
.end
