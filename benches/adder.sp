* Adder settling and output common mode

.include ../cells/drivers.spice
.include ../cells/biasgen.spice
.include ../cells/adder.spice
.include ../cells/cdac4.spice
.include ../cells/strongarm.spice

.param slot=1.5625n
.param period={16*slot}
.param t0=0.2n
.param stretch=0
.param uin=0.5

* supplies, references and bias
vdd vdda 0 {vdd}
vadder vdda_add 0 {vdd}
vss vssa 0 0
vcms vcm_s 0 0.6
rcm vcm_s vcm 20
vrp vrefp 0 0.95
vrn vrefn 0 0.25
iib vdda ibias 10u
vpd l_pd 0 0

* full-scale input through the input switch's 50 + 70 ohm, integrators at rest
vup up_s 0 {0.6 + uin/2}
vun un_s 0 {0.6 - uin/2}
rup up_s up 120
run un_s un 120
vx1p x1p_s 0 0.6
vx1n x1n_s 0 0.6
vx2p x2p_s 0 0.6
vx2n x2n_s 0 0.6
rx1p x1p_s x1p 200
rx1n x1n_s x1n 200
rx2p x2p_s x2p 200
rx2n x2n_s x2n 200

* phase lines at the logic's timing, slot 4 starting at t0
* The run starts at the end of an adder phase, and the next adder phase charges the
* bootstrap lines. The third starts at t0 + 30 slots. With stretch = 1 it lasts 20 slots
* instead of 2, which gives the settled reference for the same step.
.param tadd={t0 + 30*slot}
.param wadd={2*slot + stretch*18*slot}
vadd l_add 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 {t0+14*slot+50p} 0 {t0+14*slot+80p} {vdd} {t0+16*slot+50p} {vdd} {t0+16*slot+80p} 0
+ {tadd+50p} 0 {tadd+80p} {vdd} {tadd+wadd+50p} {vdd} {tadd+wadd+80p} 0)
vtrk l_trk 0 pulse(0 {vdd} {t0+12*slot+50p} 30p 30p {2*slot-30p} {period})
vca2 l_ca2 0 pulse({vdd} 0 {t0+4*slot+50p} 30p 30p {12*slot-30p} {period})
vi1 l_i1 0 pulse(0 {vdd} {t0+5*slot+50p} 30p 30p {7*slot-30p} {period})
xph vssa l_trk vssa l_add l_ca2 l_i1 vssa l_pd
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk pd pdb vdda vssa drvphase

* adder with the quantizer as its load
xbias ibias pd pdb vcmi iadd vbp vbpc vbnc vbcm vdda vssa biasgen
xadd up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb vdda_add vssa adder
xdac ap an topp topn ph_add ph_addb vssa vssa vssa vssa vssa vssa vdda vdda vdda vdda vdda vdda
+ vrefp vrefn vcm smp vdda vssa cdac4
xcmp topp topn vssa smp cmpp cmpn cmprdy vdda vssa strongarm

* The quantizer's top plates and the bootstrap nodes float at DC, so every node gets 1 Tohm
* (under 1 pA at these levels) to let the operating point converge at every corner.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(ap) v(an) v(topp) v(topn) v(ph_add) v(vdda) i(vadder)

.control
set num_threads=1
let tadd = 0.2n + 30*1.5625n
let fast = 0
let slow = 0
let cm_fast = 0
let cm_slow = 0
let iadd_worst = 0

* normal phase, then held ten times longer
foreach hold 0 1
  alterparam stretch = $hold
  reset
  echo "adder: phase held $hold"
  let tend = tadd + 2*1.5625n + $hold*18*1.5625n
  let tstop = tend + 0.6n
  tran 10p $&tstop
  let half = v(vdda)[0]/2
  meas tran tsample when v(ph_add)=$&half fall=last
  let tafter = tsample + 0.3n
  let dtop = v(topp) - v(topn)
  let ocm = (v(ap) + v(an))/2
  meas tran sampled find dtop at=$&tafter
  meas tran cm find ocm at=$&tsample
  let tfrom = tadd - 25n
  meas tran iadd avg i(vadder) from=$&tfrom to=$&tadd
  if -iadd > iadd_worst
    let iadd_worst = -iadd
  end
  if $hold eq 0
    let fast = sampled
    let cm_fast = cm
  else
    let slow = sampled
    let cm_slow = cm
  end
end

* error against the settled sample, in % of the 0.333 V full scale
let err = abs(fast - slow)/0.3333*100
let cm_err = abs(cm_fast - 0.6)*1e3
let cm_err2 = abs(cm_slow - 0.6)*1e3
if cm_err2 > cm_err
  let cm_err = cm_err2
end
let sampled_mv = slow*1e3
echo "adder: settled sample $&sampled_mv mV"
echo "adder_error_pct = $&err"
echo "adder_cm_mv = $&cm_err"
let ma = iadd_worst*1e3
echo "adder_ma = $&ma"
.endc
.end
