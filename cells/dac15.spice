* Feedback DAC, 15 units and offset group
.subckt dac15 s1p s1n db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 dob vrefp vrefn vdda vssa
* Each plate-b node is an inverter between the references. A p-side unit rests at vrefn
* and moves to vrefp when its line db is low; its plate b then drives the gates of the
* n-side pair, which mirrors it, so one driver serves both sides. The offset group moves
* the other way every ph_i1 and centres the code range: v = (2k-15)/15 of full scale.
* unit 23.8 fF = 0.5 pF x 0.5 V / (15 x 0.7 V), 3.93 um square
* p-side switches 0.3 um / 0.6 um: the switch table at ss_cold gives 1.6 kohm um at vrefn and
* 3.4 kohm um at vrefp, so about 5.5 kohm x 24 fF = 0.13 ns against the 10.9 ns phase.
* The n-side pair sees only 0.7 V of gate drive from a plate b, so it is 1 um / 1.2 um: at
* 0.3 um its plate took 2 ns to settle (settle bench, tt).

* unit 0
xcp0 s1p bp0 cap_cmim w=3.93u l=3.93u
xmpp0 bp0 db0 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn0 bp0 db0 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn0 s1n bn0 cap_cmim w=3.93u l=3.93u
xmnp0 bn0 bp0 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn0 bn0 bp0 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 1
xcp1 s1p bp1 cap_cmim w=3.93u l=3.93u
xmpp1 bp1 db1 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn1 bp1 db1 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn1 s1n bn1 cap_cmim w=3.93u l=3.93u
xmnp1 bn1 bp1 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn1 bn1 bp1 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 2
xcp2 s1p bp2 cap_cmim w=3.93u l=3.93u
xmpp2 bp2 db2 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn2 bp2 db2 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn2 s1n bn2 cap_cmim w=3.93u l=3.93u
xmnp2 bn2 bp2 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn2 bn2 bp2 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 3
xcp3 s1p bp3 cap_cmim w=3.93u l=3.93u
xmpp3 bp3 db3 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn3 bp3 db3 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn3 s1n bn3 cap_cmim w=3.93u l=3.93u
xmnp3 bn3 bp3 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn3 bn3 bp3 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 4
xcp4 s1p bp4 cap_cmim w=3.93u l=3.93u
xmpp4 bp4 db4 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn4 bp4 db4 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn4 s1n bn4 cap_cmim w=3.93u l=3.93u
xmnp4 bn4 bp4 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn4 bn4 bp4 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 5
xcp5 s1p bp5 cap_cmim w=3.93u l=3.93u
xmpp5 bp5 db5 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn5 bp5 db5 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn5 s1n bn5 cap_cmim w=3.93u l=3.93u
xmnp5 bn5 bp5 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn5 bn5 bp5 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 6
xcp6 s1p bp6 cap_cmim w=3.93u l=3.93u
xmpp6 bp6 db6 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn6 bp6 db6 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn6 s1n bn6 cap_cmim w=3.93u l=3.93u
xmnp6 bn6 bp6 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn6 bn6 bp6 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 7
xcp7 s1p bp7 cap_cmim w=3.93u l=3.93u
xmpp7 bp7 db7 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn7 bp7 db7 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn7 s1n bn7 cap_cmim w=3.93u l=3.93u
xmnp7 bn7 bp7 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn7 bn7 bp7 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 8
xcp8 s1p bp8 cap_cmim w=3.93u l=3.93u
xmpp8 bp8 db8 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn8 bp8 db8 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn8 s1n bn8 cap_cmim w=3.93u l=3.93u
xmnp8 bn8 bp8 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn8 bn8 bp8 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 9
xcp9 s1p bp9 cap_cmim w=3.93u l=3.93u
xmpp9 bp9 db9 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn9 bp9 db9 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn9 s1n bn9 cap_cmim w=3.93u l=3.93u
xmnp9 bn9 bp9 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn9 bn9 bp9 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 10
xcp10 s1p bp10 cap_cmim w=3.93u l=3.93u
xmpp10 bp10 db10 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn10 bp10 db10 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn10 s1n bn10 cap_cmim w=3.93u l=3.93u
xmnp10 bn10 bp10 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn10 bn10 bp10 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 11
xcp11 s1p bp11 cap_cmim w=3.93u l=3.93u
xmpp11 bp11 db11 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn11 bp11 db11 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn11 s1n bn11 cap_cmim w=3.93u l=3.93u
xmnp11 bn11 bp11 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn11 bn11 bp11 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 12
xcp12 s1p bp12 cap_cmim w=3.93u l=3.93u
xmpp12 bp12 db12 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn12 bp12 db12 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn12 s1n bn12 cap_cmim w=3.93u l=3.93u
xmnp12 bn12 bp12 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn12 bn12 bp12 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 13
xcp13 s1p bp13 cap_cmim w=3.93u l=3.93u
xmpp13 bp13 db13 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn13 bp13 db13 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn13 s1n bn13 cap_cmim w=3.93u l=3.93u
xmnp13 bn13 bp13 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn13 bn13 bp13 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* unit 14
xcp14 s1p bp14 cap_cmim w=3.93u l=3.93u
xmpp14 bp14 db14 vrefp vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmpn14 bp14 db14 vrefn vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn14 s1n bn14 cap_cmim w=3.93u l=3.93u
xmnp14 bn14 bp14 vrefp vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xmnn14 bn14 bp14 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* offset group, 7.5 units (10.86 um square); its n side is driven, its p side follows
* Switches scale with the 7.5 units. With unit-sized switches this plate took several
* nanoseconds and left integrator 1 8 % short of its step at tt (settle bench).
xcop s1p bop cap_cmim w=10.86u l=10.86u
xmopp bop bon vrefp vdda sg13_lv_pmos w=9u l=0.13u ng=2 as=2.7p ad=2.7p ps=18.6u pd=18.6u
xmopn bop bon vrefn vssa sg13_lv_nmos w=7.5u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.6u pd=15.6u
xcon s1n bon cap_cmim w=10.86u l=10.86u
xmonp bon dob vrefp vdda sg13_lv_pmos w=4.5u l=0.13u as=1.35p ad=1.35p ps=9.6u pd=9.6u
xmonn bon dob vrefn vssa sg13_lv_nmos w=2.25u l=0.13u as=0.68p ad=0.68p ps=5.1u pd=5.1u

* wire loads of the reference rails
xwrp vrefp vssa cparasitic c=40f
xwrn vrefn vssa cparasitic c=40f
.ends dac15
