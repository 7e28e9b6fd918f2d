* Switch drivers
* Inverter chains between the logic and the switch gates. Sizes from the
* inverter delay table: a 0.3/0.6 um stage drives 20 fF in 130 ps at tt and
* 210 ps at ss_cold; a 2.4/4.8 um stage drives 200 fF in 150 ps at tt and
* 220 ps at ss_cold.

* inverter
.subckt drvinv a y vdda vssa wn=0.3u wp=0.6u
xmp y a vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xmn y a vssa vssa sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends drvinv

* SAR capacitor DAC line, both polarities, about 10 fF each side
.subckt drvdac in out outb vdda vssa
x1 in outb vdda vssa drvinv wn=0.3u wp=0.6u
x2 outb out vdda vssa drvinv wn=0.3u wp=0.6u
.ends drvdac

* medium line, up to about 60 fF of gates
.subckt drvmed in out outb vdda vssa
x1 in outb vdda vssa drvinv wn=0.5u wp=1u
x2 outb out vdda vssa drvinv wn=1.5u wp=3u
.ends drvmed

* comparator clock, about 60 fF of gates
* The logic's bridge drives the first stage, so it can be large. Both edges of this line lie on
* the SAR's self-timed loop four times a conversion.
.subckt drvclk in out outb vdda vssa
x1 in outb vdda vssa drvinv wn=1u wp=2u
x2 outb out vdda vssa drvinv wn=3u wp=6u
.ends drvclk

* heavy line, up to about 300 fF of gates on each polarity
* Both outputs come from 4/8 um stages (inverter table: 145 ps into 200 fF at tt for
* 2.4/4.8 um). A complement taken from the small first stage took 1.9 ns at ss_cold.
.subckt drvbig in out outb vdda vssa
x1 in a vdda vssa drvinv wn=1u wp=2u
x2 a out vdda vssa drvinv wn=4u wp=8u
x3 out outb vdda vssa drvinv wn=4u wp=8u
xw1 a vssa cparasitic c=2f
.ends drvbig

* early and delayed copies of one line, each with its complement
* The early pair drives the core and the bottom-plate switches (up to 300 fF a side), so
* both come from 4/8 um stages. The delayed pair is two stages later, about 100 ps at
* ff_hot, so that a top-plate switch always opens after its bottom-plate switch.
.subckt drvdly in e eb d db vdda vssa
x1 in a vdda vssa drvinv wn=1u wp=2u
x2 a e vdda vssa drvinv wn=4u wp=8u
x3 e eb vdda vssa drvinv wn=4u wp=8u
x4 eb d vdda vssa drvinv wn=2u wp=4u
x5 d db vdda vssa drvinv wn=2u wp=4u
xw1 a vssa cparasitic c=2f
.ends drvdly

* early and delayed copies, both strong
* As drvdly, but the delayed pair drives the core's phase-1 switches (up to 300 fF a side),
* so it comes from 4/8 um stages as well. db is taken from e beside eb, so that it switches a
* stage before d: the CMFB bank on these lines leaves its precharge (on db) before it joins
* cmc and the outputs (on d). Taken from d, db lagged by a stage, the bank's control-side
* switches drew their channel charge from the vbcm line and left it on cmc, and the output
* common mode sat 8 mV above VCM at ff_hot (design notes, Output common mode of the whole
* macro). The plate of integrator 1 still opens first (on e), then the PMOS halves (db).
.subckt drvdlyb in e eb d db vdda vssa
x1 in a vdda vssa drvinv wn=1u wp=2u
x2 a e vdda vssa drvinv wn=4u wp=8u
x3 e eb vdda vssa drvinv wn=4u wp=8u
x4 eb d vdda vssa drvinv wn=4u wp=8u
x5 e db vdda vssa drvinv wn=4u wp=8u
xw1 a vssa cparasitic c=2f
.ends drvdlyb

* phase lines, comparator clock and power-down
.subckt drvphase l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_pd
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk pd pdb vdda vssa

* early and delayed copies
xtrk l_trk ph_trk ph_trkb ph_trkd ph_trkdb vdda vssa drvdly
xadd l_add ph_add ph_addb ph_addd ph_adddb vdda vssa drvdly
xi1 l_i1 ph_i1 ph_i1b ph_i1d ph_i1db vdda vssa drvdlyb

* one edge
xrst l_rst ph_rst ph_rstb vdda vssa drvbig
xi2 l_i2 ph_i2 ph_i2b vdda vssa drvbig
xca2 l_ca2 ph_ca2 ph_ca2b vdda vssa drvmed

* comparator clock and power-down
xclk l_cmpclk cmp_clk cmp_clkb vdda vssa drvclk
xpd l_pd pd pdb vdda vssa drvmed
.ends drvphase

* integrator reset lines, about 50 fF of gates each
.subckt drvzero l_zi1 l_zi2 zi1 zi1b zi2 zi2b vdda vssa
xz1 l_zi1 zi1 zi1b vdda vssa drvmed
xz2 l_zi2 zi2 zi2b vdda vssa drvmed
.ends drvzero

* every control line of the macro
.subckt drivers
+ l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_daco
+ l_pd l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8 l_dac9 l_dac10
+ l_dac11 l_dac12 l_dac13 l_dac14 ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2
+ ph_i2b ph_add ph_addb ph_addd ph_adddb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk
+ up2 up1 up0 up2b up1b up0b dn2 dn1 dn0 dn2b dn1b dn0b dob pd pdb db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13
+ db14 vdda vssa

* phases, comparator clock and power-down
xph l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_pd
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk pd pdb vdda vssa drvphase

* SAR capacitor DAC groups
xup2 l_up2 up2 up2b vdda vssa drvdac
xup1 l_up1 up1 up1b vdda vssa drvdac
xup0 l_up0 up0 up0b vdda vssa drvdac
xdn2 l_dn2 dn2 dn2b vdda vssa drvdac
xdn1 l_dn1 dn1 dn1b vdda vssa drvdac
xdn0 l_dn0 dn0 dn0b vdda vssa drvdac

* feedback DAC units and offset group
* the offset line drives 7 um of gates
xdo l_daco dob vdda vssa drvinv wn=1u wp=2u
xd0 l_dac0 db0 vdda vssa drvinv wn=0.3u wp=0.6u
xd1 l_dac1 db1 vdda vssa drvinv wn=0.3u wp=0.6u
xd2 l_dac2 db2 vdda vssa drvinv wn=0.3u wp=0.6u
xd3 l_dac3 db3 vdda vssa drvinv wn=0.3u wp=0.6u
xd4 l_dac4 db4 vdda vssa drvinv wn=0.3u wp=0.6u
xd5 l_dac5 db5 vdda vssa drvinv wn=0.3u wp=0.6u
xd6 l_dac6 db6 vdda vssa drvinv wn=0.3u wp=0.6u
xd7 l_dac7 db7 vdda vssa drvinv wn=0.3u wp=0.6u
xd8 l_dac8 db8 vdda vssa drvinv wn=0.3u wp=0.6u
xd9 l_dac9 db9 vdda vssa drvinv wn=0.3u wp=0.6u
xd10 l_dac10 db10 vdda vssa drvinv wn=0.3u wp=0.6u
xd11 l_dac11 db11 vdda vssa drvinv wn=0.3u wp=0.6u
xd12 l_dac12 db12 vdda vssa drvinv wn=0.3u wp=0.6u
xd13 l_dac13 db13 vdda vssa drvinv wn=0.3u wp=0.6u
xd14 l_dac14 db14 vdda vssa drvinv wn=0.3u wp=0.6u
.ends drivers
