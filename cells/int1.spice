* Integrator 1 network
.subckt int1 up un s1p s1n x1p x1n vcm vcmi ph_trk ph_i1 ph_i1b zi1 zi1b vdda vssa
* sampling and integrating capacitors, 0.5 pF each (18.2 um square)
* Ci1 has a plate of its own, i1, joined to the summing node s1 only in ph_i1. s1 is clamped
* to vcmi for Cs1's sampling while x1 floats, so a Ci1 on s1 would take every charge that the
* opening output switches leave on x1. i1 floats between phases and keeps Ci1's charge
* whatever lands on x1.
xcsp s1p up cap_cmim w=18.2u l=18.2u
xcsn s1n un cap_cmim w=18.2u l=18.2u
xcip i1p x1p cap_cmim w=18.2u l=18.2u
xcin i1n x1n cap_cmim w=18.2u l=18.2u

* integrating plate to the summing node
* On the early ph_i1, while the core's switches take the delayed copy, so that i1 is cut off
* before the output switch opens. It carries the whole charge transfer: 30 um is about
* 70 ohm at 0.3 V and ss_cold (switch table), a pole near 7 GHz with Ci1.
xmip i1p ph_i1 s1p vssa sg13_lv_nmos w=30u l=0.13u ng=4 as=4.5p ad=4.5p ps=34u pd=34u
xmin i1n ph_i1 s1n vssa sg13_lv_nmos w=30u l=0.13u ng=4 as=4.5p ad=4.5p ps=34u pd=34u

* channel charge returned to the summing node
* The plate switch and the core's input switch draw their channels' charge from the summing
* node when they close, and i1 keeps its share from one phase to the next, which lifts the
* OTA's input common mode by about 25 mV. Each dummy turns off on ph_i1b's fall as they turn
* on and gives that charge back; it takes charge again once i1 is cut off, and the clamp of
* s1 clears that. 23 um (8 um of input switch and half the 30 um plate switch) puts the input
* common mode in ph_i1 at vcmi at ss_cold.
xmdp s1p ph_i1b s1p vssa sg13_lv_nmos w=23u l=0.13u ng=4 as=3.45p ad=3.45p ps=27u pd=27u
xmdn s1n ph_i1b s1n vssa sg13_lv_nmos w=23u l=0.13u ng=4 as=3.45p ad=3.45p ps=27u pd=27u

* bottom-plate switches to vcmi, opened first
* ph_trk rises on the same clock edge on which ph_i1 falls, so each switch is a series pair
* that also waits for ph_i1b: s1 is never clamped while i1 is still joined to it.
* switch table: 2.1 kohm um at 0.3 V, ss_cold; two 20 um in series give 210 ohm, tau 0.2 ns on 1 pF
xmbp s1p ph_trk mbp vssa sg13_lv_nmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u
xmbn s1n ph_trk mbn vssa sg13_lv_nmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u
xmbq mbp ph_i1b vcmi vssa sg13_lv_nmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u
xmbm mbn ph_i1b vcmi vssa sg13_lv_nmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u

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

* reset: output plates to vcm and integrating plates to vcmi in slots 0-1 of a reset
* period, so both Ci1 hold vcm - vcmi. A switch across Ci1 would fight the CMFB.
* 3 kohm at ss_cold on 0.55 pF clears 84% of x1 in the 3.1 ns window; the hold repeats it.
xmzip i1p zi1 vcmi vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzin i1n zi1 vcmi vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzpn x1p zi1 vcm vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmzpp x1p zi1b vcm vdda sg13_lv_pmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u
xmznn x1n zi1 vcm vssa sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmznp x1n zi1b vcm vdda sg13_lv_pmos w=20u l=0.13u ng=2 as=3p ad=3p ps=26u pd=26u

* wire loads, with the capacitors' bottom-plate share
xw1 s1p vssa cparasitic c=20f
xw2 s1n vssa cparasitic c=20f
xw7 i1p vssa cparasitic c=10f
xw8 i1n vssa cparasitic c=10f
xw3 x1p vssa cparasitic c=15f
xw4 x1n vssa cparasitic c=15f
xw5 up vssa cparasitic c=10f
xw6 un vssa cparasitic c=10f
.ends int1
