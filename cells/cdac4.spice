* SAR capacitor DAC, 4 bits

.subckt cdac4 ap an topp topn ph_add ph_addb up2 up1 up0 dn2 dn1 dn0 up2b up1b up0b dn2b dn1b dn0b vrefp vrefn vcm smp vdda vssa

* top-plate sampling switches
* A transmission gate passes 0.6 V poorly at 1.08 V (36 kohm for 1/2 um at ss_cold), so both
* switches are NMOS with one bootstrapped gate line, lifted by vcm while ph_add is high.
xmsp ap gb topp vssa sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; VGS about VDD, 0.3 kohm at ss_cold with 0.2 pF, tau 60 ps
xmsn an gb topn vssa sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* bootstrap for gb
* The capacitor is only about 2.5 times the line's load, so gb stays near 1.46 V at ff_hot,
* under the kit's 1.6 V between any two terminals, and still rises to 1.38 V at ss_cold.
XCB cbt cbb cap_cmim w=7.5u l=7.5u
xmb1 cbb ph_addb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmb2 cbt gb vdda cbt sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmb3 gbd ph_addb vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; gb falls in about 50 ps, which sets the sampling edge
xmb4 gb vdda gbd vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmb5 gb ph_addb cbt cbt sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb6 cbb gb vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* sample taken
* smp rises once gb is below half supply, by which time both switches are off. It enables the
* comparator, so the first decision never starts before the sample.
xmsm1 smp gb vdda vdda sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u ; 60 fF of foot gate in about 80 ps
xmsm2 smp gb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* group 2, p side
XCP20 topp bp2 cap_cmim w=2u l=2u
XCP21 topp bp2 cap_cmim w=2u l=2u
XCP22 topp bp2 cap_cmim w=2u l=2u
XCP23 topp bp2 cap_cmim w=2u l=2u
xmp2rn bp2 dn2 vrefn vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 25 fF through about 0.6 kohm at ss_cold, tau 15 ps; a decision step settles within 0.2 ns
xmp2rp bp2 up2b vrefp vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp2c1n bp2 up2b cp2 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series pair to vcm, open when either line is high
xmp2c1p bp2 up2 cp2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp2c2n cp2 dn2b vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp2c2p cp2 dn2 vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* group 2, n side
XCN20 topn bn2 cap_cmim w=2u l=2u
XCN21 topn bn2 cap_cmim w=2u l=2u
XCN22 topn bn2 cap_cmim w=2u l=2u
XCN23 topn bn2 cap_cmim w=2u l=2u
xmn2rn bn2 up2 vrefn vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn2rp bn2 dn2b vrefp vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmn2c1n bn2 up2b cn2 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn2c1p bn2 up2 cn2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn2c2n cn2 dn2b vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn2c2p cn2 dn2 vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* group 1, p side
XCP10 topp bp1 cap_cmim w=2u l=2u
XCP11 topp bp1 cap_cmim w=2u l=2u
xmp1rn bp1 dn1 vrefn vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp1rp bp1 up1b vrefp vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp1c1n bp1 up1b cp1 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp1c1p bp1 up1 cp1 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp1c2n cp1 dn1b vcm vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp1c2p cp1 dn1 vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* group 1, n side
XCN10 topn bn1 cap_cmim w=2u l=2u
XCN11 topn bn1 cap_cmim w=2u l=2u
xmn1rn bn1 up1 vrefn vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn1rp bn1 dn1b vrefp vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn1c1n bn1 up1b cn1 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmn1c1p bn1 up1 cn1 vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn1c2n cn1 dn1b vcm vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmn1c2p cn1 dn1 vcm vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* group 0, p side
XCP00 topp bp0 cap_cmim w=2u l=2u
xmp0rn bp0 dn0 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp0rp bp0 up0b vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp0c1n bp0 up0b cp0 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmp0c1p bp0 up0 cp0 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmp0c2n cp0 dn0b vcm vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmp0c2p cp0 dn0 vcm vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* group 0, n side
XCN00 topn bn0 cap_cmim w=2u l=2u
xmn0rn bn0 up0 vrefn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn0rp bn0 dn0b vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn0c1n bn0 up0b cn0 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmn0c1p bn0 up0 cn0 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmn0c2n cn0 dn0b vcm vssa sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmn0c2p cn0 dn0 vcm vdda sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* attenuation capacitors
* A unit is 6.3 fF and one LSB step must be 1/31.5 of the top-plate total (198 fF), so these carry
* the rest less the comparator input and the wiring (own transient, sar bench).
XCAP topp vssa cap_cmim w=8.9u l=8.9u
XCAN topn vssa cap_cmim w=8.9u l=8.9u

* wire loads
xw1 topp vssa cparasitic c=5f
xw2 topn vssa cparasitic c=5f
xw3 bp2 vssa cparasitic c=4f
xw4 bn2 vssa cparasitic c=4f
xw5 bp1 vssa cparasitic c=2f
xw6 bn1 vssa cparasitic c=2f
xw7 bp0 vssa cparasitic c=1f
xw8 bn0 vssa cparasitic c=1f
xw9 gb vssa cparasitic c=5f
xw10 smp vssa cparasitic c=3f
.ends cdac4
