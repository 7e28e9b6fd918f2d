* Integrator 1 network
.subckt int1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b zi1 zi1b vdda vssa
* sampling and integrating capacitors, 0.5 pF each (18.2 um square)
xcsp s1p up cap_cmim w=18.2u l=18.2u
xcsn s1n un cap_cmim w=18.2u l=18.2u
xcip s1p x1p cap_cmim w=18.2u l=18.2u
xcin s1n x1n cap_cmim w=18.2u l=18.2u

* bottom-plate switches to vcmi, opened first
* switch table: 2.1 kohm um at 0.3 V, ss_cold; 10 um gives 210 ohm, tau 0.2 ns on 1 pF
xmbp s1p ph_trk vcmi vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xmbn s1n ph_trk vcmi vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u

* input plates to vcm during ph_i1
* NMOS on a bootstrapped line, gv, lifted by vcm while ph_i1 is high. A transmission
* gate is 61 kohm um at 0.6 V and ss_cold (switch table), and with 40 um of PMOS its
* 1.5 ns tail set integrator 1's settling there. The boosted NMOS is about 5 kohm um, so
* 26 um is about 190 ohm, 0.1 ns on the 0.5 pF input plate.
xmvp up gv vcm vssa sg13_lv_nmos w=26u l=0.13u ng=4 as=3.9p ad=3.9p ps=30u pd=30u
xmvn un gv vcm vssa sg13_lv_nmos w=26u l=0.13u ng=4 as=3.9p ad=3.9p ps=30u pd=30u

* The line settles at 0.75 to 0.82 of (vdda + vcm), set by the capacitor's share of the
* line's load, so it stays under the kit's 1.6 V terminal limit at 1.32 V and -40 C
* (1.58 V). The wide lift devices raise the line faster, which settled the integrator
* better at ss_cold than the larger capacitor did.
* bootstrap for gv
xch gvt gvb cap_cmim w=12.6u l=12.6u
xmh1 gvb ph_i1b vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmh2 gvt gv vdda gvt sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmh3 gvd ph_i1b vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmh4 gv vdda gvd vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmh5 gv ph_i1b gvt gvt sg13_lv_pmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.6u pd=10.6u
xmh6 gvb gv vcm vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xwh gv vssa cparasitic c=5f

* reset: output plates to vcm in slots 0-1 of a reset period, while the bottom plates
* sit at vcmi, so both Ci1 hold vcm - vcmi. A switch across Ci1 would fight the CMFB.
* 3 kohm at ss_cold on 0.55 pF clears 84% of x1 in the 3.1 ns window; the hold repeats it.
xmzpn x1p zi1 vcm vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmzpp x1p zi1b vcm vdda sg13_lv_pmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u
xmznn x1n zi1 vcm vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmznp x1n zi1b vcm vdda sg13_lv_pmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u

* wire loads, with the capacitors' bottom-plate share
xw1 s1p vssa cparasitic c=20f
xw2 s1n vssa cparasitic c=20f
xw3 x1p vssa cparasitic c=15f
xw4 x1n vssa cparasitic c=15f
xw5 up vssa cparasitic c=10f
xw6 un vssa cparasitic c=10f
.ends int1
