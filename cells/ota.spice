* gopshare shared folded-cascode OTA

.subckt ota inp inn outp outn cmc vbp vbpc vbn vdda vssa
* The amplifier brings out both ends of each cascode gate line, so that the stability
* bench can break the regulation loops. vbpc is not used, because the loads have no cascode.
xamp inp inn outp outn cmc vbp vbn gbp gbp gbn gbn vdda vssa ota_amp
.ends ota

.subckt ota_amp inp inn outp outn cmc vbp vbn gbp gbpc gbn gbnc vdda vssa

* tail, 640 uA: 64 fingers of the 5u/0.5u bias unit
xmtail tail vbp vdda vdda sg13_lv_pmos w=320u l=0.5u ng=64 as=96p ad=96p ps=640.6u pd=640.6u

* input pair, 320 uA each
* gm/ID 12.5 at L=0.25u and 3.2 uA/um (gm/ID tables, L=0.2u and 0.3u): 3.31 mS at ss_hot
* and 4.1 mS at ss_cold. 150 um gave 4.8 mS at ss_cold and cost 6 degrees of phase margin
* there. Bulk tied to the tail node to lower |vth|, because the pair must fit under vcmi.
xmin1 foldn inp tail tail sg13_lv_pmos w=100u l=0.25u ng=10 as=30p ad=30p ps=200.6u pd=200.6u
xmin2 foldp inn tail tail sg13_lv_pmos w=100u l=0.25u ng=10 as=30p ad=30p ps=200.6u pd=200.6u

* folding sinks, 430 to 550 uA each at 2.1 to 2.6 uA/um and L=1u
* gm/ID 11 to 13 (gm/ID tables, L=1u), so that VDSAT stays near 0.19 V at ff_hot.
* 320 uA comes from vbn in 4 um fingers, the diode's own finger, so that the split
* holds at every corner. The CMFB sinks carry the rest (110 to 230 uA). They were widened
* from 72 um with the loads, because 72 um left them 48 mV of headroom at ff_hot.
xmbfp foldp vbn vssa vssa sg13_lv_nmos w=128u l=1u ng=32 as=38.4p ad=38.4p ps=256.6u pd=256.6u
xmbfn foldn vbn vssa vssa sg13_lv_nmos w=128u l=1u ng=32 as=38.4p ad=38.4p ps=256.6u pd=256.6u
xmbcp foldp cmc vssa vssa sg13_lv_nmos w=80u l=1u ng=16 as=24p ad=24p ps=160.6u pd=160.6u
xmbcn foldn cmc vssa vssa sg13_lv_nmos w=80u l=1u ng=16 as=24p ad=24p ps=160.6u pd=160.6u

* NMOS cascodes, 115 uA at 1 uA/um, gm/ID 19 to 21 (gm/ID tables, L=0.3u and 0.5u), regulated
* L=0.4u rather than 0.5u moves the folding-node pole out: integrator 2 gained 2 degrees
* of phase margin at ss_cold.
* Weak inversion keeps VDSAT near 0.1 V, so that the cascode stays saturated with the
* folding node raised and the output at vcm - 75 mV.
xmncp outp gbpc foldp vssa sg13_lv_nmos w=120u l=0.4u ng=8 as=36p ad=36p ps=240.6u pd=240.6u
xmncn outn gbnc foldn vssa sg13_lv_nmos w=120u l=0.4u ng=8 as=36p ad=36p ps=240.6u pd=240.6u

* cascode regulation
* A common-source NMOS at 40 uA drives each cascode gate, and its gate-source voltage
* sets the folding node (0.25 V ff_hot to 0.39 V ss_cold). The width is trimmed to 1 um
* steps: 24 um left the cascode 48 mV at ss_cold and 27 um left the sinks 45 mV at
* ff_hot. 40 uA keeps the regulation loop well above the OTA's unity-gain frequency.
* The 0.15 pF on each gate line holds the loop at 70 to 78 degrees, since without it
* the fold node's pole left 13 degrees at tt.
xmgp gbp foldp vssa vssa sg13_lv_nmos w=25u l=1u ng=4 as=7.5p ad=7.5p ps=50.6u pd=50.6u
xmgn gbn foldn vssa vssa sg13_lv_nmos w=25u l=1u ng=4 as=7.5p ad=7.5p ps=50.6u pd=50.6u
xcgp gbp vssa cap_cmim w=10u l=10u
xcgn gbn vssa cap_cmim w=10u l=10u
xmglp gbp vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=40.6u pd=40.6u
xmgln gbn vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=40.6u pd=40.6u

* PMOS loads, 115 uA, long channel in place of a cascode pair
* At 1.08 V the highest output (vcm + 75 mV) leaves 0.405 V above it, and two saturated
* PMOS need at least 2 x 0.137 V of VDSAT at 105 C plus their margins, so one long device
* takes the whole drop. gm/gds 200 at gm/ID 9 (gm/ID tables, L=2u) gives the gain, and
* 115 uA rather than 160 uA raises it by 3 dB. At 100 uA integrator 2 had 59.6 degrees
* at ss_cold, because the cascode's gm sets the folding-node pole.
xmptp outp vbp vdda vdda sg13_lv_pmos w=160u l=2u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
xmptn outn vbp vdda vdda sg13_lv_pmos w=160u l=2u ng=16 as=48p ad=48p ps=320.6u pd=320.6u

.ends ota_amp
