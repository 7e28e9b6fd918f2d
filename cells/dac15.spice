* Feedback DAC, 15 units and offset group
.subckt dac15 s1p s1n db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 dob vrefp vrefn vdda vssa
* A p-side plate rests at vrefn and moves to vrefp while its line db is low, and the
* n-side plate moves the other way. Each side's inverter takes a full-swing gate, the
* n side from a local complement of db. Driven from the other plate (0.7 V of gate drive)
* the n side took 3 ns to settle at ss_cold and left part of each step on the floating
* summing node. The offset group moves against the units and centres the code range.

* unit 23.8 fF = 0.5 pF x 0.5 V / (15 x 0.7 V), 3.93 um square
* Plate switches are 1.5 um NMOS and 2 um PMOS. The clear has about 1.4 ns between the
* start of slot 1 and the bottom plates opening, and a 0.3 um NMOS slewed a plate from
* vrefp to vrefn in 2 ns at ss_cold (12 uA), which left 47 mV on s1.

* unit 0
xcp0 s1p bp0 cap_cmim w=3.93u l=3.93u
xmpp0 bp0 db0 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn0 bp0 db0 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip0 dc0 db0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin0 dc0 db0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn0 s1n bn0 cap_cmim w=3.93u l=3.93u
xmnp0 bn0 dc0 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn0 bn0 dc0 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 1
xcp1 s1p bp1 cap_cmim w=3.93u l=3.93u
xmpp1 bp1 db1 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn1 bp1 db1 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip1 dc1 db1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin1 dc1 db1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn1 s1n bn1 cap_cmim w=3.93u l=3.93u
xmnp1 bn1 dc1 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn1 bn1 dc1 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 2
xcp2 s1p bp2 cap_cmim w=3.93u l=3.93u
xmpp2 bp2 db2 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn2 bp2 db2 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip2 dc2 db2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin2 dc2 db2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn2 s1n bn2 cap_cmim w=3.93u l=3.93u
xmnp2 bn2 dc2 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn2 bn2 dc2 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 3
xcp3 s1p bp3 cap_cmim w=3.93u l=3.93u
xmpp3 bp3 db3 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn3 bp3 db3 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip3 dc3 db3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin3 dc3 db3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn3 s1n bn3 cap_cmim w=3.93u l=3.93u
xmnp3 bn3 dc3 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn3 bn3 dc3 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 4
xcp4 s1p bp4 cap_cmim w=3.93u l=3.93u
xmpp4 bp4 db4 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn4 bp4 db4 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip4 dc4 db4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin4 dc4 db4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn4 s1n bn4 cap_cmim w=3.93u l=3.93u
xmnp4 bn4 dc4 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn4 bn4 dc4 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 5
xcp5 s1p bp5 cap_cmim w=3.93u l=3.93u
xmpp5 bp5 db5 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn5 bp5 db5 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip5 dc5 db5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin5 dc5 db5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn5 s1n bn5 cap_cmim w=3.93u l=3.93u
xmnp5 bn5 dc5 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn5 bn5 dc5 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 6
xcp6 s1p bp6 cap_cmim w=3.93u l=3.93u
xmpp6 bp6 db6 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn6 bp6 db6 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip6 dc6 db6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin6 dc6 db6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn6 s1n bn6 cap_cmim w=3.93u l=3.93u
xmnp6 bn6 dc6 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn6 bn6 dc6 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 7
xcp7 s1p bp7 cap_cmim w=3.93u l=3.93u
xmpp7 bp7 db7 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn7 bp7 db7 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip7 dc7 db7 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin7 dc7 db7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn7 s1n bn7 cap_cmim w=3.93u l=3.93u
xmnp7 bn7 dc7 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn7 bn7 dc7 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 8
xcp8 s1p bp8 cap_cmim w=3.93u l=3.93u
xmpp8 bp8 db8 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn8 bp8 db8 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip8 dc8 db8 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin8 dc8 db8 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn8 s1n bn8 cap_cmim w=3.93u l=3.93u
xmnp8 bn8 dc8 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn8 bn8 dc8 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 9
xcp9 s1p bp9 cap_cmim w=3.93u l=3.93u
xmpp9 bp9 db9 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn9 bp9 db9 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip9 dc9 db9 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin9 dc9 db9 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn9 s1n bn9 cap_cmim w=3.93u l=3.93u
xmnp9 bn9 dc9 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn9 bn9 dc9 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 10
xcp10 s1p bp10 cap_cmim w=3.93u l=3.93u
xmpp10 bp10 db10 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn10 bp10 db10 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip10 dc10 db10 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin10 dc10 db10 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn10 s1n bn10 cap_cmim w=3.93u l=3.93u
xmnp10 bn10 dc10 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn10 bn10 dc10 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 11
xcp11 s1p bp11 cap_cmim w=3.93u l=3.93u
xmpp11 bp11 db11 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn11 bp11 db11 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip11 dc11 db11 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin11 dc11 db11 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn11 s1n bn11 cap_cmim w=3.93u l=3.93u
xmnp11 bn11 dc11 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn11 bn11 dc11 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 12
xcp12 s1p bp12 cap_cmim w=3.93u l=3.93u
xmpp12 bp12 db12 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn12 bp12 db12 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip12 dc12 db12 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin12 dc12 db12 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn12 s1n bn12 cap_cmim w=3.93u l=3.93u
xmnp12 bn12 dc12 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn12 bn12 dc12 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 13
xcp13 s1p bp13 cap_cmim w=3.93u l=3.93u
xmpp13 bp13 db13 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn13 bp13 db13 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip13 dc13 db13 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin13 dc13 db13 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn13 s1n bn13 cap_cmim w=3.93u l=3.93u
xmnp13 bn13 dc13 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn13 bn13 dc13 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* unit 14
xcp14 s1p bp14 cap_cmim w=3.93u l=3.93u
xmpp14 bp14 db14 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpn14 bp14 db14 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmip14 dc14 db14 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmin14 dc14 db14 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcn14 s1n bn14 cap_cmim w=3.93u l=3.93u
xmnp14 bn14 dc14 vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnn14 bn14 dc14 vrefn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* offset group, 7.5 units (10.86 um square)
* Switches are 7.5 times the unit's. Both sides take their gates from local inverters,
* so that the offset line sees one small gate as before.
xcop s1p bop cap_cmim w=10.86u l=10.86u
xmopp bop doc vrefp vdda sg13_lv_pmos w=15u l=0.13u ng=2 as=2.25p ad=2.25p ps=18.6u pd=18.6u
xmopn bop doc vrefn vssa sg13_lv_nmos w=11.25u l=0.13u ng=2 as=1.69p ad=1.69p ps=14.6u pd=14.6u
xmoip doc dob vdda vdda sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmoin doc dob vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcon s1n bon cap_cmim w=10.86u l=10.86u
xmonp bon dod vrefp vdda sg13_lv_pmos w=15u l=0.13u ng=2 as=2.25p ad=2.25p ps=18.6u pd=18.6u
xmonn bon dod vrefn vssa sg13_lv_nmos w=11.25u l=0.13u ng=2 as=1.69p ad=1.69p ps=14.6u pd=14.6u
xmodp dod doc vdda vdda sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmodn dod doc vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* wire loads of the reference rails
xwrp vrefp vssa cparasitic c=40f
xwrn vrefn vssa cparasitic c=40f
.ends dac15
