* StrongARM comparator with held outputs and ready

.subckt strongarm inp inn clk en outp outn rdy vdda vssa

* clocked tail and input pair
xmtail tail clk foot vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; sized with the pair for the decision time at ss_cold (own transient)

* sampling gate
* The logic raises clk as the capacitor DAC's sampling line starts to fall, so the foot stays
* open until the DAC reports the sample taken (en). It stays on for the later decisions.
xmen foot en vssa vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=7.2p ad=7.2p ps=49.2u pd=49.2u ; twice the tail, costs little of the decision time
xmin1 dip inp tail vssa sg13_lv_nmos w=20u l=0.3u ng=4 as=6p ad=6p ps=40.6u pd=40.6u ; WL = 6 um2, sigma dVT = 1.41*3.9 mV um/sqrt(6) = 2.3 mV (kit AVT)
xmin2 din inn tail vssa sg13_lv_nmos w=20u l=0.3u ng=4 as=6p ad=6p ps=40.6u pd=40.6u ; matched half of the pair

* cross-coupled latch
xmln1 xa xb dip vssa sg13_lv_nmos w=6u l=0.2u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; WL = 1.2 um2, 7 mV pair sigma, about 1.3 mV at the input if the pair gains 5 (estimate)
xmln2 xb xa din vssa sg13_lv_nmos w=6u l=0.2u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; matched half
xmlp1 xa xb vdda vdda sg13_lv_pmos w=4u l=0.2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; WL = 0.8 um2, AVT 2.2 mV um, about 0.9 mV at the input (same estimate)
xmlp2 xb xa vdda vdda sg13_lv_pmos w=4u l=0.2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; matched half

* precharge while clk is low
xmrx1 xa clk vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; wider slows the decision more than it speeds the reset (own transient, ss_cold)
xmrx2 xb clk vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matched to mrx1
xmrd1 dip clk vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; clears the pair drains, removes history
xmrd2 din clk vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matched to mrd1

* equalizers
* They clear the previous decision from both node pairs within the short reset that the SAR allows,
* so a 0.1 mV residue is not overturned by the last bit's memory.
xmex xa clk xb vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmed dip clk din vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* node buffers
* Every later gate hangs on these, so xa and xb see the same load whatever the held state is.
* The 4/1.2 um ratio puts their switching point near 0.35 V, below the 0.5 V at which xa and
* xb hang together for a residue under 0.2 mV, so neither buffer fires before the latch has
* resolved (sar bench, every corner).
xmia1 ia xa vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=2.8u pd=2.8u
xmia2 ia xa vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmib1 ib xb vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=2.8u pd=2.8u
xmib2 ib xb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* set/reset latch, NOR pair
xmsa1 sa ib vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsa2 q qb sa vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsa3 q ib vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsa4 q qb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsb1 sb ia vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsb2 qb q sb vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsb3 qb ia vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsb4 qb q vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output drivers
xmop1 outp qb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; drives the capture register and the bridge, about 10 fF
xmop2 outp qb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon1 outn q vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmon2 outn q vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* decided, once a node has fallen and the held latch agrees with it
* Two matched NAND gates keep the loads of ia and ib equal, to avoid an offset that depends on the held state.
xmna1 na ia vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna2 na q vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna3 na ia dna vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmna4 dna q vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnb1 nb ib vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb2 nb qb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb3 nb ib dnb vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnb4 dnb qb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdc1 decided na vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdc2 decided nb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdc3 decided na ddc vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdc4 ddc nb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ready, gated by the clock
* Ready falls one NAND and one inverter after clk falls instead of waiting for the precharged
* nodes to ripple through the decided gates (0.44 ns at ss_cold). The logic re-arms no sooner
* than 0.12 ns later, by which time xa, xb, dip and din are precharged (own transient, ss_cold).
xmrb1p readyb decided vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrb1q readyb clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrb1n readyb decided drb vssa sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u ; narrow, so the bit leads ready by 0.3 ns at ss_cold (sar bench)
xmrb1m drb clk vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmrb2p rdy readyb vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; drives the capture register clocks and the logic, about 15 fF
xmrb2n rdy readyb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire loads
xw1 xa vssa cparasitic c=2f
xw2 xb vssa cparasitic c=2f
xw3 outp vssa cparasitic c=3f
xw4 outn vssa cparasitic c=3f
xw5 rdy vssa cparasitic c=3f
.ends strongarm
