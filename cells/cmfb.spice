* gopshare shared OTA SC CMFB

.subckt cmfb outp outn cmc vcm vbcm pha phab phb phbb pd pdb vdda vssa

* sense capacitors
* Every capacitor is 7.2u x 7.2u, about 80 fF. With one bank on the outputs the
* attenuation to cmc is about 0.25 against the 0.9 pF of the sink gates.
xccp outp cmc cap_cmim w=7.2u l=7.2u
xccn outn cmc cap_cmim w=7.2u l=7.2u

* bank A: on the outputs while pha is high, precharged otherwise
* The control-side switches sit near vbcm (0.3 V), where a PMOS never conducts, so they
* are NMOS alone. Their PMOS halves only added charge injection: the output common mode
* read 4.5 mV lower at tt without them.
xcap ap cam cap_cmim w=7.2u l=7.2u
xcan an cam cap_cmim w=7.2u l=7.2u
xsa1n outp pha ap vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsa1p outp phab ap vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsa2n outn pha an vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsa2p outn phab an vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsa3n cmc pha cam vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xra1n ap phab vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xra1p ap pha vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xra2n an phab vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xra2p an pha vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xra3n cam phab refc vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bank B: on the outputs while phb is high, precharged otherwise
xcbp bp cbm cap_cmim w=7.2u l=7.2u
xcbn bn cbm cap_cmim w=7.2u l=7.2u
xsb1n outp phb bp vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsb1p outp phbb bp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsb2n outn phb bn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsb2p outn phbb bn vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsb3n cmc phb cbm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrb1n bp phbb vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrb1p bp phb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb2n bn phbb vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrb2p bn phb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrb3n cbm phbb refc vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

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

* wire loads
xw1 cmc vssa cparasitic c=5f
xw2 ap vssa cparasitic c=2f
xw3 an vssa cparasitic c=2f
xw4 bp vssa cparasitic c=2f
xw5 bn vssa cparasitic c=2f
xw6 cam vssa cparasitic c=2f
xw7 cbm vssa cparasitic c=2f

.ends cmfb
