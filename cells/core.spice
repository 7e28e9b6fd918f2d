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

* output switches, transmission gates
* Kept as transmission gates. On bootstrapped NMOS lines integrator 1 settled worse at
* ss_cold (0.29 % against 0.14 %), and such a line has no boosted level at a DC operating
* point, so the stability bench would see the switches nearly off.
* Wide because at ss_cold both halves have under 0.1 V of overdrive at 0.6 V,
* and their resistance is inside the loop: 3x narrower gates cost 20 degrees
* of phase margin there. Integrator 2 has the higher loop bandwidth, so its
* gates are wider still.
xso1pn outp ph_i1 x1p vssa sg13_lv_nmos w=36u l=0.13u ng=6 as=10.8p ad=10.8p ps=72.6u pd=72.6u
xso1pp outp ph_i1b x1p vdda sg13_lv_pmos w=72u l=0.13u ng=12 as=21.6p ad=21.6p ps=144.6u pd=144.6u
xso1nn outn ph_i1 x1n vssa sg13_lv_nmos w=36u l=0.13u ng=6 as=10.8p ad=10.8p ps=72.6u pd=72.6u
xso1np outn ph_i1b x1n vdda sg13_lv_pmos w=72u l=0.13u ng=12 as=21.6p ad=21.6p ps=144.6u pd=144.6u
xso2pn outp ph_i2 x2p vssa sg13_lv_nmos w=48u l=0.13u ng=8 as=14.4p ad=14.4p ps=96.6u pd=96.6u
xso2pp outp ph_i2b x2p vdda sg13_lv_pmos w=96u l=0.13u ng=16 as=28.8p ad=28.8p ps=192.6u pd=192.6u
xso2nn outn ph_i2 x2n vssa sg13_lv_nmos w=48u l=0.13u ng=8 as=14.4p ad=14.4p ps=96.6u pd=96.6u
xso2np outn ph_i2b x2n vdda sg13_lv_pmos w=96u l=0.13u ng=16 as=28.8p ad=28.8p ps=192.6u pd=192.6u

* neutralizing capacitors
* An output switch that is off still couples its interleaved source and drain strips, and
* the first drawing extracted outp to x2p 19.5 fF and outp to x1p 14.3 fF. Through them
* every step of integrator 1 reached the held x2 (crosstalk 1382 ppm at tt, 3209 at
* ss_cold) and every step of integrator 2 the held x1. A capacitor from each output to the
* other side's integrator output cancels that coupling for the differential signal; it adds
* to the common mode, which the CMFB holds. Each is sized so that the opposite side's
* coupling equals the same side's in the extraction of the drawn core (with x1 and x2 on
* tracks beside the outputs'), at 1.5 fF/um2 and 0.04 fF/um of edge. The schematic alone,
* which has no such wiring, is therefore neutralized the other way.
* outp to x1p 18.5 fF, to x1n 5.4 fF of wiring: 13.1 fF
xcn1p x1n outp cap_cmim w=2.9u l=2.9u
xcn1n x1p outn cap_cmim w=2.9u l=2.9u
* outp to x2p 19.0 fF, to x2n 1.7 fF of wiring: 17.3 fF
xcn2p x2n outp cap_cmim w=3.34u l=3.34u
xcn2n x2p outn cap_cmim w=3.34u l=3.34u

.ends core
