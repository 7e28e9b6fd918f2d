* Bootstrapped input switch
.subckt bootswitch in out ckb vdda vssa
* sampling switch
* switch table, ss_cold: 1.6 kohm um at 0.83 V of gate drive; the boosted gate gives about
* 0.9 V, so 20 um is about 70 ohm and (50 + 70) ohm x 0.55 pF = 66 ps, well under 0.2 ns
xmsw out g in vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=3.0p ad=3.0p ps=24u pd=24u

* bootstrap capacitor
* 0.3 pF against about 45 fF of gate and node load keeps the gate drive at 0.85 VDD
xcb top bot cap_cmim w=14u l=14u

* off phase: charge cb to vdda, gate to ground
* short-channel devices, sized for ron x 0.3 pF under 0.3 ns at ss_cold in the 23 ns hold time
xmn1 bot ckb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp3 top g vdda top sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn10 gd ckb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* cascode limits the pull-down's drain to vdda minus a threshold when the gate is boosted
xmn7 g vdda gd vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* on phase: cb across gate and input
* 2 um keeps the gate's rise within 80 ps into about 40 fF
xmp4 g ckb top top sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn5 bot g in vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire loads
xw1 g vssa cparasitic c=8f
xw2 out vssa cparasitic c=15f
xw3 top vssa cparasitic c=5f
xw4 bot vssa cparasitic c=5f
.ends bootswitch
