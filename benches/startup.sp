gopshare start-up from a supply ramp
.include ../cells/biasgen.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/core.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/adder.spice
.include ../cells/drivers.spice

* Every capacitor starts uncharged. The supplies, vcm and the bias source ramp together
* while PD is held, and PD is released in slot s of CLK's count, a fraction f past its edge.
* Edge k of CLK rises at tclk + k*slot.
.param slot=1.5625n tclk=1.78125n
.param ramp=200n
.param s1=4 f1=0.6 r1={floor((ramp+100n-tclk)/slot)+s1}
.param last=80
.param tstop={tclk+(r1+3+16*last)*slot}

* supplies, one probe for each block's connection
vdda vdda_s 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_s vdda 0.5
vddd vddd 0 {vddd}
vbdd vdda bias_dd 0
vbss bias_ss 0 0
vcdd vdda core_dd 0
vcss core_ss 0 0
vadd vdda add_dd 0
vass add_ss 0 0

* references through their source impedances
vcm vcm_s 0 pwl(0 0 {ramp} 0.6)
rcm vcm_s vcm 10
xdcm vcm 0 cap_cmim w=36.5u l=36.5u

* bias current from a PMOS mirror on the bench's own supply
* A real source is used because the biasgen parks the IBIAS pin at vdda in power-down.
vsrc vsrc_s 0 pwl(0 0 {ramp} {vdd})
iref ref 0 pwl(0 0 {ramp} 10u)
xmref ref ref vsrc_s vsrc_s sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmout ibias_s ref vsrc_s vsrc_s sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vibias ibias_s ibias 0

* input at vcm through the sampling switch's resistance
rinp vcm up 1k
rinn vcm un 1k

* clock, reset and power-down with real edges
vclk clk_s 0 pulse(0 {vddd} {tclk} 50p 50p {slot/2-50p} {slot})
rclk clk_s clk 50
cclk clk 0 20f
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vddd})
vpd pd_pin 0 pwl(0 {vddd} {tclk+(r1+f1)*slot} {vddd} {tclk+(r1+f1)*slot+50p} 0)
vcmpp cmp_p 0 0
vcmpn cmp_n 0 0
vcmpr cmp_rdy 0 0

* logic in d_cosim, pin order as in rtl/cosim_wrap.sv
aindig [clk rst_n pd_pin cmp_p cmp_n cmp_rdy] [dclk drst_n dpd dcmp_p dcmp_n dcmp_rdy] to_digital
alogic [dclk drst_n dpd dcmp_p dcmp_n dcmp_rdy]
+ [drst dtrk di2 dadd dca2 di1 dcmpclk dup2 dup1 dup0 ddn2 ddn1 ddn0 ddaco
+ ddac14 ddac13 ddac12 ddac11 ddac10 ddac9 ddac8 ddac7 ddac6 ddac5 ddac4 ddac3 ddac2 ddac1 ddac0
+ dcode3 dcode2 dcode1 dcode0 dpd_a dcut] logic
aoutan [drst dtrk di2 dadd dca2 di1 dcmpclk dpd_a] [l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_pd] to_analog
.model logic d_cosim simulation="$ROOT/build/cosim/cosim_wrap.so" delay=50p
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=30p t_fall=30p

* phase drivers; the comparator clock drives the comparator's gates
xph l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_pd
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk pd pdb vdda 0 drvphase
xcclk cmp_clk 0 cap_cmim w=3.6u l=3.6u

* bias generator, shared core with its integrator networks, adder
* The integrator networks are kept because their bottom-plate switches set the shared
* OTA's input common mode, which capacitors alone would leave floating.
xbias ibias pd pdb vcmi iadd_b vbp vbpc vbn vbcm bias_dd bias_ss biasgen
viadd iadd_b iadd 0
xcore s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1 ph_i1b ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbn vbcm core_dd core_ss core
xint1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b 0 vdda vdda 0 int1
xint2 x1p x1n s2p s2n x2p x2n x2op x2on vcm vcmi ph_i1 ph_i1d ph_i1db ph_i2 ph_i2b 0 vdda vdda 0 int2
xadder up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb add_dd add_ss adder

* loads: feedback DAC on the integrator 1 input (15 x 23.8 fF), X2 pins' next stage, CDAC top plates
xdacp s1p vcm cap_cmim w=15.4u l=15.4u
xdacn s1n vcm cap_cmim w=15.4u l=15.4u
xnsp x2op 0 cap_cmim w=12.9u l=12.9u
xnsn x2on 0 cap_cmim w=12.9u l=12.9u
xcdp ap 0 cap_cmim w=13.5u l=13.5u
xcdn an 0 cap_cmim w=13.5u l=13.5u

.csparam tstop={tstop}

.control
set num_threads=1
save v(pd_pin) v(ph_trk) v(ph_i1) v(ph_i2) v(ph_add) v(xcore.outp) v(xcore.outn) v(ap) v(an) v(vcm)
+ i(vbdd) i(vbss) i(viadd) i(vcdd) i(vcss) i(vadd) i(vass) i(vibias)
tran 0.1n $&tstop 0 0.25n uic
echo "start-up run done"
wrdata startup_data v(pd_pin) v(ph_trk) v(ph_i1) v(ph_i2) v(ph_add) v(xcore.outp) v(xcore.outn) v(ap) v(an) v(vcm)
+ i(vbdd) i(vbss) i(viadd) i(vcdd) i(vcss) i(vadd) i(vass) i(vibias)
rusage all
.endc
.end
