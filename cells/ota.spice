* gopshare shared folded-cascode OTA

.subckt ota inp inn outp outn cmc vbp vbpc vbn vdda vssa

* tail, 640 uA: 64 fingers of the 5u/0.5u bias unit
xmtail tail vbp vdda vdda sg13_lv_pmos w=320u l=0.5u ng=64 as=96p ad=96p ps=640.6u pd=640.6u

* input pair, 320 uA each: gm/ID 14 at L=0.25u, gm 4.6 mS tt, 3.8 mS ss_hot (own sweep)
* Bulk tied to the tail node to lower |vth|, because the pair must fit under vcmi.
xmin1 foldn inp tail tail sg13_lv_pmos w=150u l=0.25u ng=15 as=45p ad=45p ps=300.6u pd=300.6u
xmin2 foldp inn tail tail sg13_lv_pmos w=150u l=0.25u ng=15 as=45p ad=45p ps=300.6u pd=300.6u

* folding sinks, 480 uA each: 2u/1u fingers at 5 uA/um (gm/ID 10, own sweep)
* Two thirds from vbn and one third from the CMFB, to keep the cmc load small.
xmbfp foldp vbn vssa vssa sg13_lv_nmos w=64u l=1u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xmbfn foldn vbn vssa vssa sg13_lv_nmos w=64u l=1u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xmbcp foldp cmc vssa vssa sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
xmbcn foldn cmc vssa vssa sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u

* NMOS cascodes, 160 uA: gm/ID 12 at L=0.5u, regulated
xmncp outp gbp foldp vssa sg13_lv_nmos w=27u l=0.5u ng=3 as=8.1p ad=8.1p ps=54.6u pd=54.6u
xmncn outn gbn foldn vssa sg13_lv_nmos w=27u l=0.5u ng=3 as=8.1p ad=8.1p ps=54.6u pd=54.6u

* cascode regulation
* A common-source NMOS at 40 uA near weak inversion drives each cascode gate.
* Its gate-source voltage sets the folding node (0.22 V ff_hot to 0.34 V
* ss_cold), and its gain multiplies the output resistance of the NMOS side.
* 40 uA keeps the regulation loop well above the OTA's unity-gain frequency at
* ss_cold, where 5 uA cost 20 degrees of phase margin.
xmgp gbp foldp vssa vssa sg13_lv_nmos w=64u l=1u ng=8 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xmgn gbn foldn vssa vssa sg13_lv_nmos w=64u l=1u ng=8 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xmglp gbp vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=40.6u pd=40.6u
xmgln gbn vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=40.6u pd=40.6u

* PMOS cascodes, 160 uA: gm/ID 14 at L=0.5u, for headroom at 1.08 V
xmpcp outp vbpc topp vdda sg13_lv_pmos w=144u l=0.5u ng=16 as=43.2p ad=43.2p ps=288.6u pd=288.6u
xmpcn outn vbpc topn vdda sg13_lv_pmos w=144u l=0.5u ng=16 as=43.2p ad=43.2p ps=288.6u pd=288.6u

* PMOS sources, 160 uA: 16 fingers of the bias unit
xmptp topp vbp vdda vdda sg13_lv_pmos w=80u l=0.5u ng=16 as=24p ad=24p ps=160.6u pd=160.6u
xmptn topn vbp vdda vdda sg13_lv_pmos w=80u l=0.5u ng=16 as=24p ad=24p ps=160.6u pd=160.6u

* wire loads
xw1 tail vssa cparasitic c=10f
xw2 foldp vssa cparasitic c=10f
xw3 foldn vssa cparasitic c=10f
xw4 cmc vssa cparasitic c=5f
xw5 gbp vssa cparasitic c=3f
xw6 gbn vssa cparasitic c=3f

.ends ota
