* gopshare bias generator

.subckt biasgen ibias pd pdb vcmi iadd vbp vbpc vbn vbcm vdda vssa
* The generator brings out the gate of the replica's CMFB sink, so that the stability
* bench can break the replica loop.
xgen ibias pd pdb vcmi iadd vbp vbpc vbn vbcm vbcm vdda vssa biasgen_core
.ends biasgen

.subckt biasgen_core ibias pd pdb vcmi iadd vbp vbpc vbn vbcm vbcmg vdda vssa

* input diode, 10 uA from the ibias pin
* Transmission gate, because an NMOS alone with its source at 0.5 V is nearly off at ss_cold.
xmsin ibias pdb nd vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsip ibias pd nd vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* diode: one 4u/1u unit of the OTA sinks, 2.5 uA/um, gm/ID 12 at tt (gm/ID tables, L=1u)
xmd0 nd nd vssa vssa sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* sinks, same unit as the diode
xmk1 pd1 nd vssa vssa sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* adder current, saturated down to about 0.2 V
xmadd iadd nd vssa vssa sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* PMOS source diode: one 5u/0.5u finger of the OTA tail, gm/ID 11 at 10 uA (gm/ID tables, L=0.5u)
xmpd pd1 pd1 vdda vdda sg13_lv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* CMFB reference
* One sixteenth of one OTA half, with its output tied to the gate of its CMFB sink. The
* gate voltage that balances the half is then the reference that the SC CMFB stores, so
* the output common mode does not depend on mirror errors. Every device has the length
* and current density of its copy in the OTA. The cascode is left out, because the
* output then sits near the sinks' own drain voltage (the OTA's folding node), and a
* cascode with 10 mV across it took the replica 12 to 27 mV away from the OTA.
* xmrs and xmrbc must be resized with the OTA's loads and CMFB sinks: left at the old
* 140/72 um ratio they put the output common mode 12 mV high at ff_hot.
* xmrbc is 5 % wider than a sixteenth of a CMFB sink (5u), which lowers vbcm and raises the
* output common mode by 4 to 7 mV at every corner. The switched CMFB leaves the outputs below
* vcm + (cmc - vbcm), and with the exact copy the whole macro ended its phases 1 to 8 mV
* below VCM and the ota_gain bench 5 to 13 mV below it (design notes, Output common mode of the
* whole macro).
xmrt rt pd1 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
xmri vbcm vcmi rt rt sg13_lv_pmos w=10u l=0.25u as=3p ad=3p ps=20.6u pd=20.6u
xmrs vbcm pd1 vdda vdda sg13_lv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
xmrbf vbcm nd vssa vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmrbc vbcm vbcmg vssa vssa sg13_lv_nmos w=5.25u l=1u as=1.575p ad=1.575p ps=11.1u pd=11.1u
xcbcm vbcm vssa cap_cmim w=10u l=10u

* line filters
* Each OTA line is separated from its diode by rppd so that kickback from the switched
* core does not reach the mirrors, and the filters are bypassed while fast is high.
* vbp takes 5 kohm, because the long OTA loads put about 6 pF on it and 20 kohm left
* the OTA current 10% low 0.5 us after release. vbn keeps 20 kohm on about 2 pF.
xfbp pd1 vbp vssa rppd w=1u l=19u
* vbpc is unused by the OTA, whose loads need no cascode bias, and only follows vbp
xfbpc pd1 vbpc vssa rppd w=1u l=77u
xfbn nd vbn vssa rppd w=1u l=77u

* fast-charge bypass
* While fast is high the filters are shorted and the PMOS source diode draws
* 20 uA instead of 10 uA, so that the vbp line slews most of the way in the
* pulse. More would overshoot by more than the line recovers in the rest of
* the wake-up.
xmk1f k1f nd vssa vssa sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsk1f pd1 fast k1f vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsbpn pd1 fast vbp vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsbpp pd1 fastb vbp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsnn nd fast vbn vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsnp nd fastb vbn vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* fast-charge pulse, 70 to 100 ns after pd is released
* 200 kohm and 0.7 pF delay pdb, and fast is pdb and not the delayed pdb.
xrd pdb dly vssa rppd w=0.5u l=385u
xcd dly vssa cap_cmim w=21u l=21u
xmi1p dlyb dly vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmi1n dlyb dly vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnap fastb pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnbp fastb dlyb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnan fastb pdb nand vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnbn nand dlyb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi2p fast fastb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi2n fast fastb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* power-down parking
* The ibias pin is pulled to vdda so that a real current source feeding it collapses.
xmzin ibias pdb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmznd nd pd vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmzbcm vbcm pd vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmzbn vbn pd vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzbp vbp pdb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* vcmi divider, 4 x 6 kohm, 50 uA at 1.2 V
* The integrator and adder resets draw charge from vcmi every period. With 4 x 30 kohm
* that pumped vcmi from 0.30 to 0.46 V in the loop and starved the adder's input pair;
* at 4.5 kohm of source resistance the shift is about 20 mV.
xmsdiv dtop pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u
xrd1 dtop dv1 vssa rppd w=1u l=23u
xrd2 dv1 dv2 vssa rppd w=1u l=23u
xrd3 dv2 vcmi vssa rppd w=1u l=23u
xrd4 vcmi vssa vssa rppd w=1u l=23u
* decoupling, 4 pF: a period's reset charge of about 0.1 pC moves it by 25 mV at most
xcv vcmi vssa cap_cmim w=51u l=51u

* vcmi fast-charge
* A 12 kohm divider joins vcmi while fast is high, because vcmi also charges
* the integrator 1 plates (about 1.5 pF a side) every period.
xmsfd ftop fastb vdda vdda sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xrf1 ftop ftap vssa rppd w=1u l=34.6u
xrf2 ftap vssa vssa rppd w=1u l=11.5u
xsfv ftap fast vcmi vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* wire loads
xw1 vbp vssa cparasitic c=20f
xw2 vbpc vssa cparasitic c=20f
xw3 vbcm vssa cparasitic c=20f
xw4 vbn vssa cparasitic c=20f
xw5 vcmi vssa cparasitic c=30f
xw6 iadd vssa cparasitic c=20f
xw7 ibias vssa cparasitic c=10f

.ends biasgen_core
