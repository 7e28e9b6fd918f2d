* gopshare adder

.subckt adder_ota inp inn outp outn cmc vbn iadd pd pdb vdda vssa

* local bias from the 10 uA at iadd
xmb1 iadd iadd vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; diode of every PMOS source, 10 uA, gm/ID 11 (gm/ID table, tt)
xmb2 vbn iadd vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmb3 vbn vbn vssa vssa sg13_lv_nmos w=1.25u l=0.5u as=0.375p ad=0.375p ps=3.1u pd=3.1u ; diode of the sinks, 10 uA, gm/ID 11
xmb4 vbcn iadd vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmb5 vbcn vbcn vssa vssa sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long diode, puts the sinks 0.2 V above ground
xmb6 vbcp vbn vssa vssa sg13_lv_nmos w=1.25u l=0.5u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmb7 vbcp vbcp vdda vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; long diode, leaves the sources 0.2 V of headroom

* power-down clamps
xmpd1 iadd pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpd2 vbn pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpd3 vbcn pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpd4 vbcp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* input pair
xmtail tail iadd vdda vdda sg13_lv_pmos w=104u l=0.5u ng=21 as=31.2p ad=31.2p ps=208.6u pd=208.6u ; 260 uA
xmin1 fn inp tail vdda sg13_lv_pmos w=40u l=0.2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u ; 130 uA at gm/ID 13.5, gm 1.8 mS (gm/ID table, tt)
xmin2 fp inn tail vdda sg13_lv_pmos w=40u l=0.2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u ; matched half

* folding sinks, a third of each under the common-mode loop
xmsn1 fn vbn vssa vssa sg13_lv_nmos w=16.25u l=0.5u ng=4 as=4.875p ad=4.875p ps=33.1u pd=33.1u ; 130 uA, gm/ID 11
xmsn2 fn cmc vssa vssa sg13_lv_nmos w=6.25u l=0.5u ng=2 as=1.875p ad=1.875p ps=13.1u pd=13.1u ; 50 uA, gm 0.55 mS for the common-mode loop
xmsp1 fp vbn vssa vssa sg13_lv_nmos w=16.25u l=0.5u ng=4 as=4.875p ad=4.875p ps=33.1u pd=33.1u
xmsp2 fp cmc vssa vssa sg13_lv_nmos w=6.25u l=0.5u ng=2 as=1.875p ad=1.875p ps=13.1u pd=13.1u

* cascodes
xmcn1 outn vbcn fn vssa sg13_lv_nmos w=5u l=0.2u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 50 uA at gm/ID 13
xmcn2 outp vbcn fp vssa sg13_lv_nmos w=5u l=0.2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xmcp1 outn vbcp tn vdda sg13_lv_pmos w=16u l=0.2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; 50 uA at gm/ID 13
xmcp2 outp vbcp tp vdda sg13_lv_pmos w=16u l=0.2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u
xmtn tn iadd vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=40.6u pd=40.6u ; 50 uA
xmtp tp iadd vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=40.6u pd=40.6u

* wire loads
xw1 fn vssa cparasitic c=3f
xw2 fp vssa cparasitic c=3f
xw3 outp vssa cparasitic c=3f
xw4 outn vssa cparasitic c=3f
xw5 iadd vssa cparasitic c=5f
.ends adder_ota

.subckt adder up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb vdda vssa

* amplifier, the summing node sp feeds the inverting input for ap
xota sn sp ap an cmc vbn iadd pd pdb vdda vssa adder_ota

* input sampling, Ca0 = 1 unit
* ph_trkd opens this switch after the reset has released the summing node (bottom-plate sampling).
xmt0p1 up ph_trkd bp0 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 30 fF, tau under 20 ps
xmt0p2 up ph_trkdb bp0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt0n1 un ph_trkd bn0 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmt0n2 un ph_trkdb bn0 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCA0P bp0 sp cap_cmim w=4.4u l=4.4u
XCA0N bn0 sn cap_cmim w=4.4u l=4.4u

* x1 tracking, Ca1 = 2 units
xmt1p1 x1p ph_i1 bp1 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmt1p2 x1p ph_i1b bp1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt1n1 x1n ph_i1 bn1 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmt1n2 x1n ph_i1b bn1 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCA1P0 bp1 sp cap_cmim w=4.4u l=4.4u
XCA1P1 bp1 sp cap_cmim w=4.4u l=4.4u
XCA1N0 bn1 sn cap_cmim w=4.4u l=4.4u
XCA1N1 bn1 sn cap_cmim w=4.4u l=4.4u

* x2 tracking, Ca2 = 1 unit
xmt2p1 x2p ph_ca2 bp2 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmt2p2 x2p ph_ca2b bp2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt2n1 x2n ph_ca2 bn2 vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmt2n2 x2n ph_ca2b bn2 vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCA2P bp2 sp cap_cmim w=4.4u l=4.4u
XCA2N bn2 sn cap_cmim w=4.4u l=4.4u

* input plates to vcm while adding
xma0p1 bp0 ph_addd vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma0p2 bp0 ph_adddb vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xma0n1 bn0 ph_addd vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma0n2 bn0 ph_adddb vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xma1p1 bp1 ph_addd vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma1p2 bp1 ph_adddb vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xma1n1 bn1 ph_addd vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma1n2 bn1 ph_adddb vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xma2p1 bp2 ph_addd vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma2p2 bp2 ph_adddb vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xma2n1 bn2 ph_addd vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xma2n2 bn2 ph_adddb vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* feedback, Caf = 3 units
XCFP0 sp ap cap_cmim w=4.4u l=4.4u
XCFP1 sp ap cap_cmim w=4.4u l=4.4u
XCFP2 sp ap cap_cmim w=4.4u l=4.4u
XCFN0 sn an cap_cmim w=4.4u l=4.4u
XCFN1 sn an cap_cmim w=4.4u l=4.4u
XCFN2 sn an cap_cmim w=4.4u l=4.4u

* common-mode sense capacitors
XCCP ap cmc cap_cmim w=5.8u l=5.8u
XCCN an cmc cap_cmim w=5.8u l=5.8u

* reset outside ph_add, summing nodes to vcmi, outputs to vcm, sense capacitors to their bias
* Forcing cmc to vbn every period precharges the sense capacitors to their operating voltages.
xmrsp sp ph_addb vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrsn sn ph_addb vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrap1 ap ph_addb vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrap2 ap ph_add vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmran1 an ph_addb vcm vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmran2 an ph_add vcm vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmrc1 cmc ph_addb vbn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrc2 cmc ph_add vbn vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* same in power-down, whatever the phase lines do
xmpap ap pd vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpan an pd vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpc cmc pd vbn vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* wire loads
xw1 sp vssa cparasitic c=5f
xw2 sn vssa cparasitic c=5f
xw3 ap vssa cparasitic c=5f
xw4 an vssa cparasitic c=5f
xw5 cmc vssa cparasitic c=2f
xw6 bp1 vssa cparasitic c=3f
xw7 bn1 vssa cparasitic c=3f
.ends adder
