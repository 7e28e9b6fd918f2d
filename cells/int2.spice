* Integrator 2 network and X2 pin switch
.subckt int2 x1p x1n s2p s2n x2p x2n x2op x2on vcm vcmi ph_i1e ph_i1d ph_i1db ph_i2 ph_i2b zi2 zi2b vdda vssa
* sampling and integrating capacitors, 0.2 pF each (11.5 um square)
* Ci2's plate i2 is joined to the summing node s2 only in ph_i2 and floats otherwise, so
* the clamp of s2 for Cs2's sampling leaves Ci2's charge alone (see int1).
xcsp s2p c2p cap_cmim w=11.5u l=11.5u
xcsn s2n c2n cap_cmim w=11.5u l=11.5u
xcip i2p x2p cap_cmim w=11.5u l=11.5u
xcin i2n x2n cap_cmim w=11.5u l=11.5u

* integrating plate to the summing node in ph_i2
* 12 um is about 175 ohm at 0.3 V and ss_cold, a pole near 7 GHz with Ci2 and s2's load
xmip i2p ph_i2 s2p vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=1.8p ad=1.8p ps=15u pd=15u
xmin i2n ph_i2 s2n vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=1.8p ad=1.8p ps=15u pd=15u

* channel charge returned to the summing node, as in int1
* 5 um is meant to leave the input common mode in ph_i2 a little above vcmi, as the clamped
* plate kept it (274 mV at ss_cold against vcmi's 265 mV); 14 um gave 249 mV and none 299 mV.
* A larger dummy lowers it. On the whole macro at ff_hot it also moved the output common mode
* at the end of ph_i2 up by 0.7 to 1.1 mV/um and at the end of ph_i1 down by 0.5 to 0.7 mV/um
* (0, 5 and 14 um tried, with phase 1's complement still after its true line), so the size
* also shares the common mode between the two phases.
xmdp s2p ph_i2b s2p vssa sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmdn s2n ph_i2b s2n vssa sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* bottom-plate switches to vcmi, opened on the early edge of ph_i1
* switch table: 2.1 kohm um at 0.3 V, ss_cold; 530 ohm on 0.4 pF is 0.2 ns
xmbp s2p ph_i1e vcmi vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbn s2n ph_i1e vcmi vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* cs2 tracks x1 during ph_i1, released on the delayed edge
* A transmission gate, because it meets its time constant at ss_cold: the switch table
* gives 61 kohm um for the PMOS at 0.6 V, so 20 um is 3 kohm, 0.6 ns on 0.2 pF. Near 0.5 V,
* the low output of a 180 mV x1, the PMOS is off at ss_cold and the NMOS (about 45 kohm um
* there, between the table's 0.45 V and 0.6 V rows) carries the charge: 16 um is about
* 2.8 kohm, 0.6 ns on 0.2 pF. With 4 um, Cs2 drew its charge from x1 with a 2 ns time
* constant through the whole phase, and integrator 1 settled such a step to only 0.3 %.
xmtpn c2p ph_i1d x1p vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=2.4p ad=2.4p ps=19u pd=19u
xmtpp c2p ph_i1db x1p vdda sg13_lv_pmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u
xmtnn c2n ph_i1d x1n vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=2.4p ad=2.4p ps=19u pd=19u
xmtnp c2n ph_i1db x1n vdda sg13_lv_pmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u

* input plates to vcm and x2 pin switches, closed in ph_i2
* NMOS on a bootstrapped line, gw, lifted by vcm while ph_i2 is high. The pins drive
* 0.25 pF of the next stage, which must track during ph_i2 and sample before it ends.
* At about 5 kohm um when boosted, 10 um is 0.5 kohm, 0.13 ns on the 0.25 pF pin load.
xmvp c2p gw vcm vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xmvn c2n gw vcm vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xmxp x2op gw x2p vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xmxn x2on gw x2n vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u

* The line settles at 0.75 to 0.82 of (vdda + vcm), set by the capacitor's share of the
* line's load, so it stays under the kit's 1.6 V terminal limit at 1.32 V and -40 C
* (1.58 V). The wide lift devices raise the line faster, which settled the integrator
* better at ss_cold than the larger capacitor did.
* bootstrap for gw
xcw gwt gwb cap_cmim w=12u l=12u
xmw1 gwb ph_i2b vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmw2 gwt gw vdda gwt sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmw3 gwd ph_i2b vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmw4 gw vdda gwd vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmw5 gw ph_i2b gwt gwt sg13_lv_pmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.6u pd=10.6u
xmw6 gwb gw vcm vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xww gw vssa cparasitic c=5f

* reset: output plates to vcm and integrating plates to vcmi during ph_i1 of a reset
* period; 6 kohm at ss_cold on 0.25 pF settles in the 10.9 ns phase
xmzip i2p zi2 vcmi vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzin i2n zi2 vcmi vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzpn x2p zi2 vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzpp x2p zi2b vcm vdda sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xmznn x2n zi2 vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmznp x2n zi2b vcm vdda sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u

* wire loads
xw1 s2p vssa cparasitic c=10f
xw2 s2n vssa cparasitic c=10f
xw7 i2p vssa cparasitic c=8f
xw8 i2n vssa cparasitic c=8f
xw3 x2p vssa cparasitic c=15f
xw4 x2n vssa cparasitic c=15f
xw5 c2p vssa cparasitic c=8f
xw6 c2n vssa cparasitic c=8f
.ends int2
