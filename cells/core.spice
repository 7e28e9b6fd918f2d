* gopshare shared core

.subckt core s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1 ph_i1b ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbn vbcm vdda vssa

xota inp inn outp outn cmc vbp vbpc vbn vdda vssa ota
xcmfb outp outn cmc vcm vbcm ph_i1 ph_i1b ph_i2 ph_i2b pd pdb vdda vssa cmfb

* input switches
* The s nodes sit at vcmi, so NMOS alone. s1p and s2p go to the inverting input
* because Ci1p and Ci2p close the loop to outp.
xsi1p s1p ph_i1 inn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xsi1n s1n ph_i1 inp vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xsi2p s2p ph_i2 inn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xsi2n s2n ph_i2 inp vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* input reset between the phases
xsrp inp ph_rst vcmi vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsrn inn ph_rst vcmi vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsrd inp ph_rst inn vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* output switches
* NMOS on bootstrapped lines lifted by vcm, g1 in ph_i1 and g2 in ph_i2. Transmission
* gates at 0.6 V are 61 kohm um at ss_cold, and the 72 to 96 um of PMOS that they needed
* there loaded the outputs and dumped a signal-dependent charge on x2 when they opened
* (11 mV for a 34 mV state at tt). The boosted NMOS is about 5 kohm um at ss_cold.
xso1p outp g1 x1p vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=2.4p ad=2.4p ps=20.6u pd=20.6u
xso1n outn g1 x1n vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=2.4p ad=2.4p ps=20.6u pd=20.6u
xso2p outp g2 x2p vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=2.4p ad=2.4p ps=20.6u pd=20.6u
xso2n outn g2 x2n vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=2.4p ad=2.4p ps=20.6u pd=20.6u

* Each line settles at about 0.8 (vdda + vcm), set by the share of its capacitor with
* the line's load, to stay under the kit's 1.6 V terminal limit at ff_hot.
* bootstrap for g1
xca at ab cap_cmim w=11.5u l=11.5u
xma1 ab ph_i1b vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xma2 at g1 vdda at sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xma3 ad ph_i1b vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma4 g1 vdda ad vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma5 g1 ph_i1b at at sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xma6 ab g1 vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xwa g1 vssa cparasitic c=5f

* bootstrap for g2
xcb bt bb cap_cmim w=11.5u l=11.5u
xmb1 bb ph_i2b vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmb2 bt g2 vdda bt sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmb3 bd ph_i2b vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb4 g2 vdda bd vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb5 g2 ph_i2b bt bt sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmb6 bb g2 vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xwb g2 vssa cparasitic c=5f


* wire loads
xw1 inp vssa cparasitic c=10f
xw2 inn vssa cparasitic c=10f
xw3 outp vssa cparasitic c=15f
xw4 outn vssa cparasitic c=15f
xw5 s1p vssa cparasitic c=5f
xw6 s1n vssa cparasitic c=5f
xw7 s2p vssa cparasitic c=5f
xw8 s2n vssa cparasitic c=5f
xw9 x1p vssa cparasitic c=5f
xw10 x1n vssa cparasitic c=5f
xw11 x2p vssa cparasitic c=5f
xw12 x2n vssa cparasitic c=5f

.ends core
