gopshare integrator settling
* Each integrator in its own phase with its real loads and driver edges. The phase
* before sets the shared OTA's output to the other integrator's opposite extreme.
* Each step runs twice: as in the loop, and with the phase held ten times longer.
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/biasgen.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dac15.spice
.include ../cells/drivers.spice
.include ../cells/bootswitch.spice

.param slot=1.5625n t0=3n delta=0.0667
.param ti2_on=t0 ti2_w='7*slot' trst='t0+7*slot' ti1_on='t0+8*slot' ti1_w='7*slot'
.param x1_0=0 x2_0=0 u0=0 vcmi0=0.3 cmc0=0.45
.param dac_w=1u trk_on=0 ttrk=1u
.param lv0=0 lv1=0 lv2=0 lv3=0 lv4=0 lv5=0 lv6=0 lv7=0 lv8=0 lv9=0 lv10=0 lv11=0 lv12=0 lv13=0 lv14=0

* supplies, references and bias through their source impedances
vdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vrefp vrefp_s 0 0.95
vrefn vrefn_s 0 0.25
vcm vcm_s 0 0.6
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm vcm_s vcm 10
xdcp vrefp 0 cap_cmim w=36.5u l=36.5u
xdcn vrefn 0 cap_cmim w=36.5u l=36.5u
xdcm vcm 0 cap_cmim w=36.5u l=36.5u
ibias 0 ibias 10u
ribias 0 ibias 10meg

* logic lines at the logic's level, 50 ps edges
* the OTA starts in ph_rst, as after slot 0 or 8 of the loop
vrst l_rst 0 pwl(0 {vdd} {t0} {vdd} {t0+50p} 0 {trst} 0 {trst+50p} {vdd} {trst+slot} {vdd} {trst+slot+50p} 0)
vi1 l_i1 0 pulse(0 {vdd} {ti1_on} 50p 50p {ti1_w-50p} 1u)
vi2 l_i2 0 pulse(0 {vdd} {ti2_on} 50p 50p {ti2_w-50p} 1u)
vdaco l_daco 0 pulse(0 {vdd} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac0 l_dac0 0 pulse(0 {vdd*lv0} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac1 l_dac1 0 pulse(0 {vdd*lv1} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac2 l_dac2 0 pulse(0 {vdd*lv2} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac3 l_dac3 0 pulse(0 {vdd*lv3} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac4 l_dac4 0 pulse(0 {vdd*lv4} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac5 l_dac5 0 pulse(0 {vdd*lv5} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac6 l_dac6 0 pulse(0 {vdd*lv6} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac7 l_dac7 0 pulse(0 {vdd*lv7} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac8 l_dac8 0 pulse(0 {vdd*lv8} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac9 l_dac9 0 pulse(0 {vdd*lv9} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac10 l_dac10 0 pulse(0 {vdd*lv10} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac11 l_dac11 0 pulse(0 {vdd*lv11} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac12 l_dac12 0 pulse(0 {vdd*lv12} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac13 l_dac13 0 pulse(0 {vdd*lv13} {ti1_on} 50p 50p {dac_w-50p} 2u)
vdac14 l_dac14 0 pulse(0 {vdd*lv14} {ti1_on} 50p 50p {dac_w-50p} 2u)
vtrk l_trk 0 pulse(0 {vdd*trk_on} {ttrk} 50p 50p {2*slot-50p} 1u)
vlow l_low 0 0

xdrv l_rst l_trk l_i2 l_low l_low l_i1 l_low l_low l_low l_low l_low l_low l_low l_daco l_low
+ l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8 l_dac9 l_dac10 l_dac11 l_dac12 l_dac13 l_dac14
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk up2 up1 up0 up2b up1b up0b dn2 dn1 dn0 dn2b dn1b dn0b
+ dob pd pdb db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 vdda 0 drivers

xbias ibias pd pdb vcmi iadd vbp vbpc vbnc vbcm vdda 0 biasgen
radd vdda iadd 20k

* input at zero differential through the input switches, closed only in the DAC-clear case
vin vin_s 0 0.6
rinp vin_s inp 50
rinn vin_s inn 50
xbsp inp up ph_trkdb vdda 0 bootswitch
xbsn inn un ph_trkdb vdda 0 bootswitch
xint1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b 0 vdda vdda 0 int1
xdac s1p s1n db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14
+ dob vrefp vrefn vdda 0 dac15
xcore s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1d ph_i1db ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbnc vbcm vdda 0 core
xint2 x1p x1n s2p s2n x2p x2n x2op x2on vcm vcmi ph_i1 ph_i1d ph_i1db ph_i2 ph_i2b 0 vdda vdda 0 int2

* next stages: adder inputs Ca1 (2 x 30 fF) and Ca2 (30 fF), next modulator stage 0.25 pF
xca1p x1p 0 cap_cmim w=4.4u l=4.4u
xca1q x1p 0 cap_cmim w=4.4u l=4.4u
xca1n x1n 0 cap_cmim w=4.4u l=4.4u
xca1m x1n 0 cap_cmim w=4.4u l=4.4u
xca2p x2p 0 cap_cmim w=4.4u l=4.4u
xca2n x2n 0 cap_cmim w=4.4u l=4.4u
xnsp x2op 0 cap_cmim w=12.9u l=12.9u
xnsn x2on 0 cap_cmim w=12.9u l=12.9u

* integrator states before the step
.ic v(x1p)={0.6+x1_0/2} v(x1n)={0.6-x1_0/2} v(x2p)={0.6+x2_0/2} v(x2n)={0.6-x2_0/2}
.ic v(up)={0.6+u0/2} v(un)={0.6-u0/2} v(s1p)={vcmi0} v(s1n)={vcmi0} v(s2p)={vcmi0} v(s2n)={vcmi0}
.ic v(xint1.i1p)={vcmi0} v(xint1.i1n)={vcmi0} v(xint2.i2p)={vcmi0} v(xint2.i2n)={vcmi0}
* common-mode feedback in its steady state: cmc at vbcm and the outputs at vcm
* The bank plates are left to the operating point, which ties them to vcm and vbcm through
* their precharge switches. Held by .ic, they dragged vbcm itself off (by 0.18 V at ff_hot),
* so the OTA started with its CMFB sinks off balance.
.ic v(xcore.cmc)={cmc0} v(xcore.outp)=0.6 v(xcore.outn)=0.6
.ic v(x2op)={0.6+x2_0/2} v(x2on)={0.6-x2_0/2} v(xint2.c2p)=0.6 v(xint2.c2n)=0.6

.control
set num_threads=1

* take the CMFB reference and vcmi of this corner from a short first run
tran 10p 50p
let cmc_start = v(vbcm)[0]
let vcmi_start = v(vcmi)[0]
set cmc_value = "$&cmc_start"
set vcmi_value = "$&vcmi_start"
alterparam cmc0 = $cmc_value
alterparam vcmi0 = $vcmi_value
echo "vbcm $cmc_value, vcmi $vcmi_value"
let delta = 0.0667

* integrator 1, cases 1 and 2: +delta to -delta from x2 = +delta/2, then the mirror case
* Cases 3 to 6 start from the reset state (x1 = x2 = 0) and step by 182 and 261 mV of both
* signs: the DAC code makes the step and the input the rest. They end beyond the +-delta of
* normal operation, where the low output sits near 0.5 V at ss_cold and the switches that
* x1 drives within the phase conduct least.
foreach case 1 2 3 4 5 6
  if $case = 1
    alterparam x1_0=0.0667
    alterparam x2_0=0.03333
    alterparam u0=-0.1
    set code = 8
  end
  if $case = 2
    alterparam x1_0=-0.0667
    alterparam x2_0=-0.03333
    alterparam u0=0.1
    set code = 7
  end
  if $case = 3
    alterparam x1_0=0
    alterparam x2_0=0
    alterparam u0=-0.0153
    set code = 10
  end
  if $case = 4
    alterparam x1_0=0
    alterparam x2_0=0
    alterparam u0=0.0153
    set code = 5
  end
  if $case = 5
    alterparam x1_0=0
    alterparam x2_0=0
    alterparam u0=-0.0277
    set code = 11
  end
  if $case = 6
    alterparam x1_0=0
    alterparam x2_0=0
    alterparam u0=0.0277
    set code = 4
  end
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $unit < $code
      alterparam lv{$unit}=1
    else
      alterparam lv{$unit}=0
    end
  end
  alterparam ti2_on=3n
  alterparam trst=13.9375n
  alterparam ti1_on=15.5n
  foreach scale 1 10
    if $scale = 1
      alterparam ti1_w=10.9375n
      set tstop = 30n
    else
      alterparam ti1_w=109.375n
      set tstop = 128n
    end
    reset
    tran 10p $tstop 0 20p
    wrdata int1_{$case}_{$scale} v(x1p)-v(x1n) v(ph_i1) (v(x1p)+v(x1n))/2
  end
end

* integrator 2: -delta/2 to +delta/2 with x1 at +delta, then the mirror case
foreach case 1 2
  if $case = 1
    alterparam x1_0=0.0667
    alterparam x2_0=-0.03333
    alterparam u0=0.03333
    set code = 8
  else
    alterparam x1_0=-0.0667
    alterparam x2_0=0.03333
    alterparam u0=-0.03333
    set code = 7
  end
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $unit < $code
      alterparam lv{$unit}=1
    else
      alterparam lv{$unit}=0
    end
  end
  alterparam ti1_on=3n
  alterparam ti1_w=10.9375n
  alterparam trst=13.9375n
  alterparam ti2_on=15.5n
  foreach scale 1 10
    if $scale = 1
      alterparam ti2_w=10.9375n
      set tstop = 30n
    else
      alterparam ti2_w=109.375n
      set tstop = 128n
    end
    reset
    tran 10p $tstop 0 20p
    wrdata int2_{$case}_{$scale} v(x2p)-v(x2n) v(ph_i2) (v(x2p)+v(x2n))/2
  end
end

* DAC clear: code 15 through ph_i1 (slots 9-15), cleared at the start of slot 1, bottom
* plates opened at the end of slot 1; what is left on s1 at the end of slot 8 was trapped
echo DAC-clear case
alterparam x1_0=0.25
alterparam x2_0=0
alterparam u0=0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam lv{$unit}=1
end
alterparam ti1_on=3n
alterparam ti1_w=10.9375n
alterparam trst=13.9375n
alterparam ti2_on=15.5n
alterparam ti2_w=10.9375n
alterparam ttrk=13.9375n
alterparam trk_on=1
alterparam dac_w=12.5n
reset
tran 10p 29n 0 200p
let s1d = v(s1n) - v(s1p)
meas tran s1_end find s1d at=28n
let dac_clear_mv = 1e3 * abs(s1_end)
print dac_clear_mv
echo settle runs done
.endc
.end
