* gopshare modulator top level
* Included by the benches, never listed as a cell. The logic is outside: its lines
* arrive as l_* at logic level and the comparator's outputs leave as cmp_p, cmp_n, cmp_rdy.

.subckt modulator inp inn x2op x2on vrefp vrefn vcm ibias
+ l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_daco l_pd
+ l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8 l_dac9 l_dac10 l_dac11 l_dac12 l_dac13 l_dac14
+ l_zi1 l_zi2 cmp_p cmp_n cmp_rdy vdda vssa

* switch drivers
xdrv l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_daco l_pd
+ l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8 l_dac9 l_dac10 l_dac11 l_dac12 l_dac13 l_dac14
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk up2 up1 up0 up2b up1b up0b dn2 dn1 dn0 dn2b dn1b dn0b
+ dob pd pdb db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 vdda vssa drivers
xdrz l_zi1 l_zi2 zi1 zi1b zi2 zi2b vdda vssa drvzero

* bias
xbias ibias pd pdb vcmi iadd vbp vbpc vbnc vbcm vdda vssa biasgen

* input sampling and integrator 1
xbsp inp up ph_trkdb vdda vssa bootswitch
xbsn inn un ph_trkdb vdda vssa bootswitch
xint1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b zi1 zi1b vdda vssa int1
xdac s1p s1n db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14
+ dob vrefp vrefn vdda vssa dac15

* shared OTA with its integrator switches
* The core takes the delayed copy of ph_i1, so that its output switches open after
* integrator 1's integrating plate is cut off.
xcore s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1d ph_i1db ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbnc vbcm vdda vssa core

* integrator 2 and the x2 pins
xint2 x1p x1n s2p s2n x2p x2n x2op x2on vcm vcmi ph_i1 ph_i1d ph_i1db ph_i2 ph_i2b zi2 zi2b vdda vssa int2

* adder and quantizer
xadd up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb vdda vssa adder
xcdac ap an topp topn ph_add ph_addb up2 up1 up0 dn2 dn1 dn0 up2b up1b up0b dn2b dn1b dn0b
+ vrefp vrefn vcm smp vdda vssa cdac4
xcmp topp topn cmp_clk smp cmp_p cmp_n cmp_rdy vdda vssa strongarm

* reference decoupling, 2 pF each
xdcp vrefp vssa cap_cmim w=36.5u l=36.5u
xdcn vrefn vssa cap_cmim w=36.5u l=36.5u
xdcm vcm vssa cap_cmim w=36.5u l=36.5u
.ends modulator
