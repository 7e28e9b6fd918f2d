gopshare integrator state across the end of a phase
.include ../cells/drivers.spice
.include ../cells/biasgen.spice
.include ../cells/bootswitch.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dac15.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/core.spice
.include ../cells/adder.spice

* Two reset periods and six periods whose input steps walk x1 over +-150 mV and x2 over
* +-90 mV, then a reset period and the same six steps with the opposite sign, so that both
* signs are there even where each state drifts by 15 % a period. The DAC applies code 8
* (+33.3 mV) in every period, so the input is each step plus 33.3 mV. The SAR is idle; its
* lines stay low.
.param slot=1.5625n period=25n edge=50p t0=2n vdac=0.03333
.param d0=-0.06 d1=0.21 d2=-0.15 d3=-0.03 d4=-0.09 d5=0.03
.param tstop={t0+15*period+10*slot}

* supplies, references and bias through their source impedances
vdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vrefp vrefp_s 0 0.95
vrefn vrefn_s 0 0.25
vcm vcm_s 0 0.6
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rcm vcm_s vcm 50

* bias current from a PMOS mirror on VDDA, as the pin table asks
iref ref 0 10u
xmref ref ref vdda vdda sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmout ibias ref vdda vdda sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* input steps, each held from slot 8 of the period before, through 50 ohm per side
.param ts={t0+8*slot}
vinp inp_s 0 pwl(0 {0.6+vdac/2}
+ {ts+1*period} {0.6+vdac/2} {ts+1*period+100p} {0.6+(vdac+d0)/2}
+ {ts+2*period} {0.6+(vdac+d0)/2} {ts+2*period+100p} {0.6+(vdac+d1)/2}
+ {ts+3*period} {0.6+(vdac+d1)/2} {ts+3*period+100p} {0.6+(vdac+d2)/2}
+ {ts+4*period} {0.6+(vdac+d2)/2} {ts+4*period+100p} {0.6+(vdac+d3)/2}
+ {ts+5*period} {0.6+(vdac+d3)/2} {ts+5*period+100p} {0.6+(vdac+d4)/2}
+ {ts+6*period} {0.6+(vdac+d4)/2} {ts+6*period+100p} {0.6+(vdac+d5)/2}
+ {ts+7*period} {0.6+(vdac+d5)/2} {ts+7*period+100p} {0.6+vdac/2}
+ {ts+8*period} {0.6+vdac/2} {ts+8*period+100p} {0.6+(vdac-d0)/2}
+ {ts+9*period} {0.6+(vdac-d0)/2} {ts+9*period+100p} {0.6+(vdac-d1)/2}
+ {ts+10*period} {0.6+(vdac-d1)/2} {ts+10*period+100p} {0.6+(vdac-d2)/2}
+ {ts+11*period} {0.6+(vdac-d2)/2} {ts+11*period+100p} {0.6+(vdac-d3)/2}
+ {ts+12*period} {0.6+(vdac-d3)/2} {ts+12*period+100p} {0.6+(vdac-d4)/2}
+ {ts+13*period} {0.6+(vdac-d4)/2} {ts+13*period+100p} {0.6+(vdac-d5)/2})
vinn inn_s 0 pwl(0 {0.6-vdac/2}
+ {ts+1*period} {0.6-vdac/2} {ts+1*period+100p} {0.6-(vdac+d0)/2}
+ {ts+2*period} {0.6-(vdac+d0)/2} {ts+2*period+100p} {0.6-(vdac+d1)/2}
+ {ts+3*period} {0.6-(vdac+d1)/2} {ts+3*period+100p} {0.6-(vdac+d2)/2}
+ {ts+4*period} {0.6-(vdac+d2)/2} {ts+4*period+100p} {0.6-(vdac+d3)/2}
+ {ts+5*period} {0.6-(vdac+d3)/2} {ts+5*period+100p} {0.6-(vdac+d4)/2}
+ {ts+6*period} {0.6-(vdac+d4)/2} {ts+6*period+100p} {0.6-(vdac+d5)/2}
+ {ts+7*period} {0.6-(vdac+d5)/2} {ts+7*period+100p} {0.6-vdac/2}
+ {ts+8*period} {0.6-vdac/2} {ts+8*period+100p} {0.6-(vdac-d0)/2}
+ {ts+9*period} {0.6-(vdac-d0)/2} {ts+9*period+100p} {0.6-(vdac-d1)/2}
+ {ts+10*period} {0.6-(vdac-d1)/2} {ts+10*period+100p} {0.6-(vdac-d2)/2}
+ {ts+11*period} {0.6-(vdac-d2)/2} {ts+11*period+100p} {0.6-(vdac-d3)/2}
+ {ts+12*period} {0.6-(vdac-d3)/2} {ts+12*period+100p} {0.6-(vdac-d4)/2}
+ {ts+13*period} {0.6-(vdac-d4)/2} {ts+13*period+100p} {0.6-(vdac-d5)/2})
rinp inp_s inp 50
rinn inn_s inn 50

* phase lines at logic level, as the phase generator makes them
* Slot 0 of period 0 starts at t0. The lines that are high in slot 0 start high, so that
* the operating point is the one of slot 0.
vrst l_rst 0 pulse({vdd} 0 {t0+slot} {edge} {edge} {7*slot-edge} {8*slot})
vtrk l_trk 0 pulse({vdd} 0 {t0+2*slot} {edge} {edge} {14*slot-edge} {period})
vi2 l_i2 0 pulse(0 {vdd} {t0+slot} {edge} {edge} {7*slot-edge} {period})
vadd l_add 0 pulse(0 {vdd} {t0+2*slot} {edge} {edge} {2*slot-edge} {period})
vca2 l_ca2 0 pulse(0 {vdd} {t0+4*slot} {edge} {edge} {4*slot-edge} {period})
vi1 l_i1 0 pulse(0 {vdd} {t0+9*slot} {edge} {edge} {7*slot-edge} {period})

* DAC selects from slot 9 to the end of slot 0, code 8 in every period
vdaco l_daco 0 pulse(0 {vdd} {t0+9*slot} {edge} {edge} {8*slot-edge} {period})
vdac l_dac 0 pulse(0 {vdd} {t0+9*slot} {edge} {edge} {8*slot-edge} {period})
vlow l_low 0 0

* integrator resets in periods 0, 1 and 8: integrator 1 in slots 0-1, integrator 2 in slots 9-15
.param tr8={t0+8*period}
vzi1 l_zi1 0 pwl(0 {vdd} {t0+2*slot} {vdd} {t0+2*slot+edge} 0
+ {t0+period} 0 {t0+period+edge} {vdd} {t0+period+2*slot} {vdd} {t0+period+2*slot+edge} 0
+ {tr8} 0 {tr8+edge} {vdd} {tr8+2*slot} {vdd} {tr8+2*slot+edge} 0)
vzi2 l_zi2 0 pwl(0 0 {t0+9*slot} 0 {t0+9*slot+edge} {vdd} {t0+16*slot} {vdd} {t0+16*slot+edge} 0
+ {t0+period+9*slot} 0 {t0+period+9*slot+edge} {vdd} {t0+period+16*slot} {vdd}
+ {t0+period+16*slot+edge} 0 {tr8+9*slot} 0 {tr8+9*slot+edge} {vdd} {tr8+16*slot} {vdd}
+ {tr8+16*slot+edge} 0)

* the modulator's blocks but its quantizer, as in the loop bench's operating point; the adder
* drives the quantizer's sampling capacitance instead
xdrv l_rst l_trk l_i2 l_add l_ca2 l_i1 l_low l_low l_low l_low l_low l_low l_low l_daco l_low
+ l_dac l_dac l_dac l_dac l_dac l_dac l_dac l_dac l_low l_low l_low l_low l_low l_low l_low
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk up2 up1 up0 up2b up1b up0b dn2 dn1 dn0 dn2b dn1b dn0b
+ dob pd pdb db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 vdda 0 drivers
xdrz l_zi1 l_zi2 zi1 zi1b zi2 zi2b vdda 0 drvzero
xbias ibias pd pdb vcmi iadd vbp vbpc vbnc vbcm vdda 0 biasgen
xbsp inp up ph_trkdb vdda 0 bootswitch
xbsn inn un ph_trkdb vdda 0 bootswitch
xint1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b zi1 zi1b vdda 0 int1
xdac s1p s1n db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14
+ dob vrefp vrefn vdda 0 dac15
xcore s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1d ph_i1db ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbnc vbcm vdda 0 core
xint2 x1p x1n s2p s2n x2p x2n x2op x2on vcm vcmi ph_i1 ph_i1d ph_i1db ph_i2 ph_i2b zi2 zi2b vdda 0 int2
xadd up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb vdda 0 adder
xqp ap 0 cap_cmim w=11.5u l=11.5u
xqn an 0 cap_cmim w=11.5u l=11.5u
xdcp vrefp 0 cap_cmim w=36.5u l=36.5u
xdcn vrefn 0 cap_cmim w=36.5u l=36.5u
xdcm vcm 0 cap_cmim w=36.5u l=36.5u

* next stage: 0.25 pF per side on the x2 pins
xnsp x2op 0 cap_cmim w=12.9u l=12.9u
xnsn x2on 0 cap_cmim w=12.9u l=12.9u

* The shunt conditions the operating point, as in the loop bench.
.options rshunt=1e12
* The operating point starts from these states; at ss_cold it is not found without them.
.ic v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(up)=0.6 v(un)=0.6
.ic v(s1p)=0.3 v(s1n)=0.3 v(s2p)=0.3 v(s2n)=0.3
.ic v(xint1.i1p)=0.3 v(xint1.i1n)=0.3 v(xint2.i2p)=0.3 v(xint2.i2n)=0.3
.ic v(xcore.outp)=0.6 v(xcore.outn)=0.6 v(x2op)=0.6 v(x2on)=0.6 v(xint2.c2p)=0.6 v(xint2.c2n)=0.6
.csparam tstop={tstop}

.control
set num_threads=1
save v(l_i1) v(l_i2) v(l_zi1) v(l_zi2) v(l_trk) v(inp) v(inn) v(x1p) v(x1n)
+ v(s1p) v(s1n) v(x2p) v(x2n) v(s2p) v(s2n)
tran 10p $&tstop 0 200p
let state1 = v(x1p) - v(s1p) - v(x1n) + v(s1n)
let state2 = v(x2p) - v(s2p) - v(x2n) + v(s2n)
let u = v(inp) - v(inn)
wrdata hold_states state1 state2 v(l_i1) v(l_i2) v(l_zi1) v(l_zi2) v(l_trk) u
rusage all
echo hold run done
.endc
.end
