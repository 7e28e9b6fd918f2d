* gopshare shared OTA SC CMFB

.subckt cmfb outp outn cmc vcm vbcm pha phab phb phbb pd pdb vdda vssa

* sense capacitors
* Sense and bank capacitors are all 7.2u x 7.2u (about 80 fF). Each output sees its sense
* capacitor and a whole bank capacitor in the differential half circuit, so the banks are
* kept at the sense size: 160 fF banks slowed integrator 1 at ss_hot from 0.13 % to 0.41 %.
xccp outp cmc cap_cmim w=7.2u l=7.2u
xccn outn cmc cap_cmim w=7.2u l=7.2u

* bank A: on the outputs while pha is high, precharged otherwise
* The control-side switches sit near vbcm (0.3 V), where a PMOS never conducts, so they
* are NMOS alone, at the smallest width that still settles a bank within a phase.
* The output-side switches share the bank's charge within the phase, and at ss_cold only
* their PMOS conducts at vcm (61 kohm um, switch table): 8 um is 0.6 ns on a bank. With
* 2 um the output common mode crept through the whole phase, and the OTA's gain with it,
* so integrator 1 settled to 0.24 % at ss_cold instead of 0.08 %. The NMOS takes over
* below vcm, and at 2 um the bank on an output 90 mV low still lagged it by 4 mV at the end
* of the phase at ss_cold, so it is 4 um.
* The precharge gates have equal halves, so that their charge on the floating plate cancels.
xcap ap cam cap_cmim w=7.2u l=7.2u
xcan an cam cap_cmim w=7.2u l=7.2u
xsa1n outp pha ap vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsa1p outp phab ap vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.4u pd=10.4u
xsa2n outn pha an vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsa2p outn phab an vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.4u pd=10.4u
xsa3n cmc pha cam vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xra1n ap phab vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xra1p ap pha vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xra2n an phab vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xra2p an pha vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xra3n cam phab refc vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* half-size dummies in antiphase on the floating side of each cmc-side switch
* The channel charge that xsa3n leaves on cmc and xra3n leaves on cam would otherwise
* shift the stored level by q/C of a bank every phase (16 mV of output common mode at tt
* with these banks and 1 um switches). xda3n at 0.35 and 0.5 um moved the output common mode
* of the whole macro by under 0.1 mV at ff_hot: a dummy with both ends on cmc gives back
* within a period what it takes.
xda3n cmc phab cmc vssa sg13_lv_nmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u pd=1.1u
xdra3n cam pha cam vssa sg13_lv_nmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u pd=1.1u

* bank B: on the outputs while phb is high, precharged otherwise
xcbp bp cbm cap_cmim w=7.2u l=7.2u
xcbn bn cbm cap_cmim w=7.2u l=7.2u
xsb1n outp phb bp vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsb1p outp phbb bp vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.4u pd=10.4u
xsb2n outn phb bn vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsb2p outn phbb bn vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.4u pd=10.4u
xsb3n cmc phb cbm vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrb1n bp phbb vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb1p bp phb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb2n bn phbb vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb2p bn phb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb3n cbm phbb refc vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdb3n cmc phbb cmc vssa sg13_lv_nmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u pd=1.1u
xdrb3n cbm phb cbm vssa sg13_lv_nmos w=0.25u l=0.13u as=0.075p ad=0.075p ps=1.1u pd=1.1u

* power-down state
* vbcm needs IBIAS, which is off, so the control-side plates go to vssa and the
* output-side plates to vcm: every capacitor holds vcm against its operating
* vcm - vbcm (0.2 to 0.3 V), and each bank refresh after release halves the rest.
* cmc at vssa keeps the CMFB sinks off, so vcm has no path to ground.
xsr1n vbcm pdb refc vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsr1p vbcm pd refc vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsr2 refc pd vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xzpn outp pd vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xzpp outp pdb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xznn outn pd vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xznp outn pdb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xzc cmc pd vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends cmfb
