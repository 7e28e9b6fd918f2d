gopshare wake-up from power-down
.include ../cells/biasgen.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/core.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/adder.spice
.include ../cells/drivers.spice

* Edge k of CLK rises at tclk + k*slot. The modulator runs for npre periods, PD is
* asserted in slot spd of the next period, a fraction fpd past its edge, and held
* for about hold periods. The PD pin falls a fraction frel past edge k0 - 3, so that
* the synchronizer releases pd_a on edge k0 - 1 and the first period starts on edge
* k0, as in the logic. The worst release of the sweep (make wakeup-sweep) is the default:
* at tt on commit de19cb8 frel = 0.1 gave 0.5047 us at every spd, 0.5 gave 0.5041 and 0.9
* gave 0.5034 (design notes).
.param slot=1.5625n tclk=1.78125n td=80p edge=30p
.param npre=4 spd=12 fpd=0.5 hold=20 frel=0.1 npost=44
.param ta={tclk+(16*npre+spd+fpd)*slot}
.param k0={16*(npre+1+hold)}
.param trel={tclk+(k0-3+frel)*slot}
.param tpda={tclk+(k0-1)*slot+td}
.param ten={tclk+k0*slot+td}
.param tstop={tclk+(k0+16*npost)*slot}

* supplies, one probe for each block's connection
vdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vddd vddd 0 {vddd}
vbdd vdda bias_dd 0
vbss bias_ss 0 0
vcdd vdda core_dd 0
vcss core_ss 0 0
vadd vdda add_dd 0
vass add_ss 0 0

* references through their source impedances
vcm vcm_s 0 0.6
rcm vcm_s vcm 10
xdcm vcm 0 cap_cmim w=36.5u l=36.5u

* bias current from a PMOS mirror on the bench's own supply
* A real source is used because the biasgen parks the IBIAS pin at vdda in power-down.
vsrc vsrc_s 0 {vdd}
iref ref 0 10u
xmref ref ref vsrc_s vsrc_s sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmout ibias_s ref vsrc_s vsrc_s sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vibias ibias_s ibias 0

* input at vcm through the sampling switch's resistance
rinp vcm up 1k
rinn vcm un 1k

* PD pin, the synchronized pd_a line and the gates of the phase lines
vpd pd_pin 0 pwl(0 0 {ta} 0 {ta+50p} {vddd} {trel} {vddd} {trel+50p} 0)
vpda l_pd 0 pwl(0 0 {ta+td} 0 {ta+td+edge} {vddd} {tpda} {vddd} {tpda+edge} 0)
ven en 0 pwl(0 1 {ta+td} 1 {ta+td+edge} 0 {ten-edge/2} 0 {ten+edge/2} 1)
* integrators held in reset for the first 8 periods after the start and after release
venz enz 0 pwl(0 1 {tclk+128*slot+td} 1 {tclk+128*slot+td+edge} 0
+ {ten-edge/2} 0 {ten+edge/2} 1 {ten+128*slot} 1 {ten+128*slot+edge} 0)

* phase lines at the logic's timing
* Each line leaves the logic one output delay (td) after its CLK edge, with the
* bridges' 30 ps edges, and en gates them as the logic does: all low from the
* moment PD is asserted, running again from slot 0 of the first period after release.
vp_rst p_rst 0 pulse(0 {vddd} {tclk+td} {edge} {edge} {slot-edge} {8*slot})
vp_trk p_trk 0 pulse(0 {vddd} {tclk+td} {edge} {edge} {2*slot-edge} {16*slot})
vp_i2 p_i2 0 pulse(0 {vddd} {tclk+slot+td} {edge} {edge} {7*slot-edge} {16*slot})
vp_add p_add 0 pulse(0 {vddd} {tclk+2*slot+td} {edge} {edge} {2*slot-edge} {16*slot})
vp_ca2 p_ca2 0 pulse(0 {vddd} {tclk+4*slot+td} {edge} {edge} {4*slot-edge} {16*slot})
vp_i1 p_i1 0 pulse(0 {vddd} {tclk+9*slot+td} {edge} {edge} {7*slot-edge} {16*slot})
bl_rst l_rst 0 v = v(p_rst)*v(en)
bl_trk l_trk 0 v = v(p_trk)*v(en)
bl_i2 l_i2 0 v = v(p_i2)*v(en)
bl_add l_add 0 v = v(p_add)*v(en)
bl_ca2 l_ca2 0 v = v(p_ca2)*v(en)
bl_i1 l_i1 0 v = v(p_i1)*v(en)
bl_zi1 l_zi1 0 v = v(p_trk)*v(enz)
bl_zi2 l_zi2 0 v = v(p_i1)*v(enz)
vcmpclk l_cmpclk 0 0

* phase and reset-line drivers; the comparator clock drives the comparator's gates
xph l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_pd
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk pd pdb vdda 0 drvphase
xzero l_zi1 l_zi2 zi1 zi1b zi2 zi2b vdda 0 drvzero
xcclk cmp_clk 0 cap_cmim w=3.6u l=3.6u

* bias generator, shared core with its integrator networks, adder
* The integrator networks are kept because their bottom-plate switches set the shared
* OTA's input common mode, which capacitors alone would leave floating.
xbias ibias pd pdb vcmi iadd_b vbp vbpc vbn vbcm bias_dd bias_ss biasgen
viadd iadd_b iadd 0
xcore s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1d ph_i1db ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbn vbcm core_dd core_ss core
xint1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b zi1 zi1b vdda 0 int1
xint2 x1p x1n s2p s2n x2p x2n x2op x2on vcm vcmi ph_i1 ph_i1d ph_i1db ph_i2 ph_i2b zi2 zi2b vdda 0 int2
xadder up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb add_dd add_ss adder

* loads: feedback DAC on the integrator 1 input (15 x 23.8 fF), X2 pins' next stage, CDAC top plates
* The DAC's plates close the loop as the quantizer does, with an ideal one-bit decision on
* the adder's output, (2 x1 + x2) / 3 with the input at vcm, taken at the end of PH_ADD as
* the quantizer samples it, and 0.1 V on the plates from then until the next PH_TRK, when
* they return to vcm while s1 sits at vcmi. The x1 node itself floats after integrator 1's
* phase and moves with the opening switches' charge, while the adder's Ca1 holds x1. An open
* chain of two integrators turned the extracted core's small differential offset into x2 at
* the rails about 30 periods after the hold (design notes, Second pass on the drawn core); the
* modulator's own loop never lets it.
* The decision is off in the operating point (fb low), where it would close a loop through
* the capacitors of the pseudo-transient start.
vfb fb 0 pwl(0 0 1n 0 {1n+edge} 1)
bq q 0 v = v(fb) * tanh((v(ap) - v(an)) / 7m)
bsh 0 qh i = 1m * (v(q) - v(qh)) * v(ph_add) / {vdd}
cqh qh 0 100f
rqh qh 0 1g
bdacp dacp 0 v = v(vcm) + 0.1 * v(qh) * (1 - v(ph_trk) / {vdd})
bdacn dacn 0 v = v(vcm) - 0.1 * v(qh) * (1 - v(ph_trk) / {vdd})
xdacp s1p dacp cap_cmim w=15.4u l=15.4u
xdacn s1n dacn cap_cmim w=15.4u l=15.4u
xnsp x2op 0 cap_cmim w=12.9u l=12.9u
xnsn x2on 0 cap_cmim w=12.9u l=12.9u
xcdp ap 0 cap_cmim w=13.5u l=13.5u
xcdn an 0 cap_cmim w=13.5u l=13.5u

* The shunt only conditions the operating point: without it the point at ss_cold failed as
* unrelated sizes changed.
.options rshunt=1e12

.csparam tstop={tstop}

.control
set num_threads=1
save v(pd_pin) v(ph_trk) v(ph_i1) v(ph_i2) v(ph_add) v(xcore.outp) v(xcore.outn) v(ap) v(an) v(vcm)
+ i(vbdd) i(vbss) i(viadd) i(vcdd) i(vcss) i(vadd) i(vass) i(vibias)
echo "wakeup: transient to $&tstop s"
tran 0.1n $&tstop 0 0.5n
echo "wakeup run done"
wrdata wakeup_data v(pd_pin) v(ph_trk) v(ph_i1) v(ph_i2) v(ph_add) v(xcore.outp) v(xcore.outn) v(ap) v(an) v(vcm)
+ i(vbdd) i(vbss) i(viadd) i(vcdd) i(vcss) i(vadd) i(vass) i(vibias)
rusage all
.endc
.end
