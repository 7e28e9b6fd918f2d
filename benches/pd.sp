gopshare power-down current
.include ../cells/modulator.spice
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
.include ../cells/cdac4.spice
.include ../cells/strongarm.spice

* Edge k of CLK rises at tclk + k*slot and the first period starts on edge 2. CLK stops
* after the edge of slot 12 in period 'periods', and PD follows two slots later.
* The run starts from uncharged capacitors and a 20 ns supply ramp, because the operating
* point of the whole modulator does not converge at every corner.
.param slot=1.5625n tclk=1.78125n periods=4 ramp=20n
* clock pulses up to and including the edge of slot 12
.param nclk={2+16*periods+13}
.param tpd={tclk+(2+16*periods+14)*slot}
.param tstop={tpd+1u}

* supplies through their bond wires
vdda vdda_s 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_s vdda 0.5
vddd vddd 0 {vddd}

* input at vcm through 50 ohm per side
vinp inp_s 0 pwl(0 0 {ramp} 0.6)
vinn inn_s 0 pwl(0 0 {ramp} 0.6)
rinp inp_s inp 50
rinn inn_s inn 50

* references
vrefp vrefp_s 0 pwl(0 0 {ramp} 0.95)
vrefn vrefn_s 0 pwl(0 0 {ramp} 0.25)
vcm vcm_s 0 pwl(0 0 {ramp} 0.6)
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm vcm_s vcm 10

* bias current from a PMOS mirror whose sources sit at the VDDA level
* This is the source that the pin table asks for. In power-down the bias generator pulls
* IBIAS up to VDDA, so the mirror's output device has no drain-source voltage and carries
* nothing. An ideal 10 uA source, or a mirror on a supply above VDDA, would instead push
* its current through the macro into VDDA. The mirror has a bench supply of its own at
* VDDA's voltage, so that its reference branch is not counted in the VDDA pin.
vsrc vsrc_s 0 pwl(0 0 {ramp} {vdd})
iref ref 0 pwl(0 0 {ramp} 10u)
xmref ref ref vsrc_s vsrc_s sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmout ibias_s ref vsrc_s vsrc_s sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vibias ibias_s ibias 0

* clock stopped low in slot 12, then PD
vclk clk_s 0 pulse(0 {vddd} {tclk} 50p 50p {slot/2-50p} {slot} {nclk})
rclk clk_s clk 50
cclk clk 0 20f
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vddd})
vpd pd_pin 0 pwl(0 0 {tpd} 0 {tpd+50p} {vddd})

* logic in d_cosim, pin order as in rtl/cosim_wrap.sv
aindig [clk rst_n pd_pin cmp_p cmp_n cmp_rdy] [dclk drst_n dpd dcmp_p dcmp_n dcmp_rdy] to_digital
alogic [dclk drst_n dpd dcmp_p dcmp_n dcmp_rdy]
+ [drst dtrk di2 dadd dca2 di1 dcmpclk dup2 dup1 dup0 ddn2 ddn1 ddn0 ddaco
+ ddac14 ddac13 ddac12 ddac11 ddac10 ddac9 ddac8 ddac7 ddac6 ddac5 ddac4 ddac3 ddac2 ddac1 ddac0
+ dcode3 dcode2 dcode1 dcode0 dpd_a dcut dzi1 dzi2 dovl] logic
aoutan [drst dtrk di2 dadd dca2 di1 dcmpclk dup2 dup1 dup0 ddn2 ddn1 ddn0 ddaco
+ ddac14 ddac13 ddac12 ddac11 ddac10 ddac9 ddac8 ddac7 ddac6 ddac5 ddac4 ddac3 ddac2 ddac1 ddac0 dpd_a dzi1 dzi2]
+ [l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_daco
+ l_dac14 l_dac13 l_dac12 l_dac11 l_dac10 l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_pd l_zi1 l_zi2]
+ to_analog
.model logic d_cosim simulation="$ROOT/build/cosim/cosim_wrap.so" delay=50p
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=30p t_fall=30p

xmod inp inn x2op x2on vrefp vrefn vcm ibias
+ l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_daco l_pd
+ l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8 l_dac9 l_dac10 l_dac11 l_dac12 l_dac13 l_dac14
+ l_zi1 l_zi2 cmp_p cmp_n cmp_rdy vdda 0 modulator

* next stage's sampling capacitors on the x2 pins
xnsp x2op 0 cap_cmim w=12.9u l=12.9u
xnsn x2on 0 cap_cmim w=12.9u l=12.9u

.csparam tstop={tstop}

.control
set num_threads=1
save v(clk) v(l_pd) i(vdda) i(vibias) i(vrefp) i(vrefn) i(vcm)
tran 0.1n $&tstop 0 1n uic

* order of events: CLK stopped, then PD, then pd_a
meas tran t_last_clock when v(clk)=0.6 rise=last
meas tran t_pd_a when v(l_pd)=0.6 rise=last

* averages over the last 200 ns
let t_end = time[length(time)-1]
let t_from = t_end-200e-9
meas tran ivdda avg i(vdda) from=$&t_from to=$&t_end
meas tran iibias avg i(vibias) from=$&t_from to=$&t_end
meas tran irefp avg i(vrefp) from=$&t_from to=$&t_end
meas tran irefn avg i(vrefn) from=$&t_from to=$&t_end
meas tran ivcm avg i(vcm) from=$&t_from to=$&t_end
let clock_to_pd_ns = (t_pd_a - t_last_clock)*1e9
if clock_to_pd_ns < 0
  echo "the clock did not stop before power-down"
  let clock_to_pd_ns = -999
end

* current drawn from each pin, counted by its size whatever its sign
let vdda_ua = abs(ivdda)*1e6
let ibias_ua = abs(iibias)*1e6
let vrefp_ua = abs(irefp)*1e6
let vrefn_ua = abs(irefn)*1e6
let vcm_ua = abs(ivcm)*1e6
let pd_current_ua = vdda_ua + ibias_ua + vrefp_ua + vrefn_ua + vcm_ua
if clock_to_pd_ns < 0
  let pd_current_ua = 999
end
print clock_to_pd_ns vdda_ua ibias_ua vrefp_ua vrefn_ua vcm_ua
print pd_current_ua
rusage all
.endc
.end
