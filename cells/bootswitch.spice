* Bootstrapped input switch
.subckt bootswitch in out ckb vdda vssa

* sampling switch
* The NMOS that touch the gate sit in an isolated p-well tied to the bottom plate, which follows
* the input while on. Gate, body and channel then move together, so no terminal pair sees more
* than the capacitor's voltage, and the switch has no body effect.
* switch table, ss_cold: 1.6 kohm um at 0.83 V of gate drive; the boost gives about 0.9 V with
* no body effect, so 20 um is about 70 ohm and (50 + 70) ohm x 0.55 pF = 66 ps
xmsw out g in bot sg13_lv_nmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u
* The deep n-well is tied to the bottom plate as well. Tied to vdda, its junction with the
* p-well stalled ngspice at -40 C and coupled supply noise onto the sampled node.
xiso bot bot vssa isolbox w=12u l=8u

* bootstrap capacitor
* 0.3 pF against about 60 fF of gate and node load keeps the gate drive at 0.83 VDD
xcb top bot cap_cmim w=14u l=14u

* off phase: charge cb to vdda, gate to ground
* short-channel devices, sized for ron x 0.3 pF under 0.3 ns at ss_cold in the 23 ns hold time
* 4 um so that it breaks the on-state latch of mp4, mn8 and mn5 with the input above vcm:
* at 1 um the gate stayed boosted through PH_I1 at ss_hot and ss_cold
xmn1 bot ckb vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp3 top g vdda top sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* The gate's pull-down ends on the bottom plate, which falls with the gate, so mn7 never holds
* the whole boosted gate across it while the capacitor's plates are still high.
xmn10 gd ckb bot bot sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* cascode limits the pull-down's drain to vdda minus a threshold when the gate is boosted
xmn7 g vdda gd bot sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* on phase: cb across gate and input
* 2 um keeps the gate's rise within 80 ps into about 50 fF
xmp4 g gp top top sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* The bottom plate is also the switch's body, so it must follow the input as fast as the
* sample does. At 2 um its lag gave a 0.4 ns tail at tt.
xmn5 bot g in bot sg13_lv_nmos w=6u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* gate of mp4
* Off, gp sits at ckb's high level through mp9 and holds mp4 off. At turn-on mn9 pulls it to
* the grounded bottom plate, a PMOS alone stopping a threshold short of ground, which left mp4
* nearly off at ss_cold. Once the gate is up mn8 ties gp to the bottom plate, so mp4 never
* sees more than the capacitor's voltage.
xmp9 gp bot ckb vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn8 gp g bot bot sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn9 gp ck bot bot sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi1 ck ckb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi2 ck ckb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* wire loads
xw1 g vssa cparasitic c=8f
xw2 out vssa cparasitic c=15f
xw3 top vssa cparasitic c=5f
xw4 bot vssa cparasitic c=5f
xw5 gp vssa cparasitic c=2f
.ends bootswitch
