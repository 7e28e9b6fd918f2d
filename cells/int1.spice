* Integrator 1 network
.subckt int1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b vdda vssa
* sampling and integrating capacitors, 0.5 pF each (18.2 um square)
xcsp s1p up cap_cmim w=18.2u l=18.2u
xcsn s1n un cap_cmim w=18.2u l=18.2u
xcip s1p x1p cap_cmim w=18.2u l=18.2u
xcin s1n x1n cap_cmim w=18.2u l=18.2u

* bottom-plate switches to vcmi, opened first
* vgs = 0.78 V at ss_cold; 10 um gives about 100 ohm, tau 0.1 ns on 1 pF
xmbp s1p ph_trk vcmi vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
xmbn s1n ph_trk vcmi vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=13u pd=13u

* input plates to vcm during ph_i1
* transmission gate at 0.6 V +- 0.25 V; about 150 ohm at tt, 75 ps on 0.5 pF
xmvpn up ph_i1 vcm vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=11u pd=11u
xmvpp up ph_i1b vcm vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=2.4p ad=2.4p ps=20u pd=20u
xmvnn un ph_i1 vcm vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=11u pd=11u
xmvnp un ph_i1b vcm vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=2.4p ad=2.4p ps=20u pd=20u

* wire loads, with the capacitors' bottom-plate share
xw1 s1p vssa cparasitic c=20f
xw2 s1n vssa cparasitic c=20f
xw3 x1p vssa cparasitic c=15f
xw4 x1n vssa cparasitic c=15f
xw5 up vssa cparasitic c=10f
xw6 un vssa cparasitic c=10f
.ends int1
