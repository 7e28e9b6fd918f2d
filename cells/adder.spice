* gopshare adder

.subckt adder_ota inp inn outp outn cmc vbn iadd pd pdb gfn gfnc gfp gfpc vdda vssa

* local bias from the 10 uA at iadd
xmb1 iadd iadd vdda vdda sg13_lv_pmos w=6u l=0.5u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; unit source, 10 uA at gm/ID 12 (gm/ID table, tt)

* half-circuit replica, sets the common-mode reset level vbn
* The replica has no tail, so vbn drifts by 1 to 4 mV from the balanced sink gate voltage
* over the corners (headroom bench operating points).
xmrl vbn iadd vdda vdda sg13_lv_pmos w=7u l=1u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u ; as xmtn at 1/6
xmrcn1 vbn gfn rr vssa sg13_lv_nmos w=1.5u l=0.5u as=0.45p ad=0.45p ps=3.6u pd=3.6u ; one on each booster output
xmrcn2 vbn gfp rr vssa sg13_lv_nmos w=1.5u l=0.5u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xmb3 rr vbn vssa vssa sg13_lv_nmos w=1.9u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; sink at the replica's current, trimmed for vbn at tt
XCBN vbn vssa cap_cmim w=6u l=6u

* power-down clamps
xmpd1 iadd pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpd2 vbn pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* input pair
* Bulk tied to the tail, so that the tail keeps 50 mV of headroom at ss_cold under vcmi.
xmtail tail iadd vdda vdda sg13_lv_pmos w=144u l=0.5u ng=48 as=43.2p ad=43.2p ps=288.6u pd=288.6u ; 24 units, 230 to 310 uA, adder current under 0.5 mA at ff_hot
xmin1 fn inp tail tail sg13_lv_pmos w=36u l=0.13u ng=8 as=10.8p ad=10.8p ps=72.6u pd=72.6u ; 140 uA at tt, L = 0.13 um for little input capacitance
xmin2 fp inn tail tail sg13_lv_pmos w=36u l=0.13u ng=8 as=10.8p ad=10.8p ps=72.6u pd=72.6u ; matched half

* folding sinks, all under the common-mode loop
* Wide and short for a low VDSAT, since the folding node falls to 0.21 V at ff_hot.
xmsn fn cmc vssa vssa sg13_lv_nmos w=42u l=0.3u ng=21 as=12.6p ad=12.6p ps=84.6u pd=84.6u ; 160 to 200 uA
xmsp fp cmc vssa vssa sg13_lv_nmos w=42u l=0.3u ng=21 as=12.6p ad=12.6p ps=84.6u pd=84.6u ; matched half

* boosted NMOS cascodes
* The NMOS cascode alone gains under 20 at 0.3 V across it, so each gate is driven by a
* one-transistor booster that also holds its folding node at one VGS, about 0.3 V.
xmcn1 outn gfnc fn vssa sg13_lv_nmos w=36u l=0.5u ng=4 as=10.8p ad=10.8p ps=72.6u pd=72.6u ; 40 to 50 uA in weak inversion, low VDSAT at the lowest output at ss_cold
xmcn2 outp gfpc fp vssa sg13_lv_nmos w=36u l=0.5u ng=4 as=10.8p ad=10.8p ps=72.6u pd=72.6u ; matched half
xmgn1 gfn fn vssa vssa sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 10 uA at gm/ID 20, VGS 0.28 V tt, 0.38 V ss_cold
xmgn2 gfp fp vssa vssa sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; matched half
xmgl1 gfn iadd vdda vdda sg13_lv_pmos w=6u l=0.5u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; one unit
xmgl2 gfp iadd vdda vdda sg13_lv_pmos w=6u l=0.5u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; matched half

* PMOS loads, one long device each
* At 1.08 V and 105 C two stacked PMOS do not fit above the highest output (vcm + 75 mV)
* with 50 mV of margin each, so one long device takes the whole drop.
xmtn outn iadd vdda vdda sg13_lv_pmos w=42u l=1u ng=6 as=12.6p ad=12.6p ps=84.6u pd=84.6u ; 42 to 48 uA
xmtp outp iadd vdda vdda sg13_lv_pmos w=42u l=1u ng=6 as=12.6p ad=12.6p ps=84.6u pd=84.6u ; matched half

* wire loads
xw1 fn vssa cparasitic c=3f
xw2 fp vssa cparasitic c=3f
xw3 outp vssa cparasitic c=3f
xw4 outn vssa cparasitic c=3f
xw5 iadd vssa cparasitic c=5f
xw6 vbn vssa cparasitic c=3f
.ends adder_ota

.subckt adder up un x1p x1n x2p x2n ap an vcm vcmi iadd
+ ph_trkd ph_trkdb ph_ca2 ph_ca2b ph_i1 ph_i1b ph_add ph_addb ph_addd ph_adddb pd pdb vdda vssa

* amplifier, sp drives the inverting input for ap
* both ends of each cascode gate line are ports, so that the stability bench can break the loop
xota sn sp ap an cmc vbn iadd pd pdb gfn gfn gfp gfp vdda vssa adder_ota

* Ca0, input sampling
* ph_trkd opens this switch after the reset has released the summing node (bottom-plate sampling).
xmt0p1 up ph_trkd bp0 vssa sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u ; 30 fF through 12 kohm at ss_cold, 8 tau in the 3.1 ns of tracking
xmt0p2 up ph_trkdb bp0 vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmt0n1 un ph_trkd bn0 vssa sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmt0n2 un ph_trkdb bn0 vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XCA0P bp0 sp cap_cmim w=4.4u l=4.4u
XCA0N bn0 sn cap_cmim w=4.4u l=4.4u

* Ca1, x1 tracking
xmt1p1 x1p ph_i1 bp1 vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 60 fF through 18 kohm at ss_cold, 10 tau in 11 ns
xmt1p2 x1p ph_i1b bp1 vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmt1n1 x1n ph_i1 bn1 vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt1n2 x1n ph_i1b bn1 vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCA1P0 bp1 sp cap_cmim w=4.4u l=4.4u
XCA1P1 bp1 sp cap_cmim w=4.4u l=4.4u
XCA1N0 bn1 sn cap_cmim w=4.4u l=4.4u
XCA1N1 bn1 sn cap_cmim w=4.4u l=4.4u

* Ca2, x2 tracking
xmt2p1 x2p ph_ca2 bp2 vssa sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u ; 30 fF through 12 kohm at ss_cold, 12 tau in 4.7 ns
xmt2p2 x2p ph_ca2b bp2 vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmt2n1 x2n ph_ca2 bn2 vssa sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmt2n2 x2n ph_ca2b bn2 vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XCA2P bp2 sp cap_cmim w=4.4u l=4.4u
XCA2N bn2 sn cap_cmim w=4.4u l=4.4u

* input plates to vcm while adding
* NMOS on a second bootstrapped line, ga, lifted by vcm while ph_addd is high, for the same reason
xma0p bp0 ga vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 30 fF from a full-scale plate, about 1.5 kohm at ss_cold with bcs
xma0n bn0 ga vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xma1p bp1 ga vcm vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; x1 stays within 0.15 V of vcm
xma1n bn1 ga vcm vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xma2p bp2 ga vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xma2n bn2 ga vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* bootstrap for ga
XCG cgt cgb cap_cmim w=10u l=10u
xmh1 cgb ph_adddb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmh2 cgt ga vdda cgt sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmh3 gad ph_adddb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmh4 ga vdda gad vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmh5 ga ph_adddb cgt cgt sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; ga is up 0.6 ns after ph_adddb falls at ss_cold (adder bench), a third of the two-slot phase
xmh6 cgb ga vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; lifts the bottom plate by vcm within 0.4 ns at ss_cold

* Caf, feedback
XCFP0 sp ap cap_cmim w=4.4u l=4.4u
XCFP1 sp ap cap_cmim w=4.4u l=4.4u
XCFP2 sp ap cap_cmim w=4.4u l=4.4u
XCFN0 sn an cap_cmim w=4.4u l=4.4u
XCFN1 sn an cap_cmim w=4.4u l=4.4u
XCFN2 sn an cap_cmim w=4.4u l=4.4u

* common-mode sense capacitors
XCCP ap cmc cap_cmim w=5u l=5u
XCCN an cmc cap_cmim w=5u l=5u

* reset outside ph_add
* The outputs sit at 0.6 V, where a transmission gate is about 20 kohm at ss_cold and the
* amplifier would pull them away. Their switches are NMOS on a bootstrapped line, gr,
* lifted by vcm while ph_add is low. Forcing cmc to the sink replica every period
* precharges the sense capacitors, so the common-mode loop starts each ph_add balanced.
xmrsp sp ph_addb vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; vcmi near 0.3 V, NMOS alone
xmrsn sn ph_addb vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrap ap gr vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; about 0.2 kohm at ss_cold, 10 uA of pull holds 2 mV
xmran an gr vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmrc cmc gr vbn vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bootstrap for gr
XCR crt crb cap_cmim w=7u l=7u
xmg1 crb ph_addd vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmg2 crt gr vdda crt sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmg3 grd ph_addd vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg4 gr vdda grd vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg5 gr ph_addd crt crt sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg6 crb gr vcm vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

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
xw8 gr vssa cparasitic c=5f
xw9 ga vssa cparasitic c=5f
.ends adder
