* SAR quantizer timing with the capture register

.include ../cells/strongarm.spice
.include ../cells/cdac4.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param residue=0
.param threshold=22.22m
.param tstart=1.5n

* supplies and references, 20 ohm each
vdd vdda 0 {vdd}
vss vssa 0 0
vrp vrefp_s 0 0.95
vrn vrefn_s 0 0.25
vcm vcm_s 0 0.6
rrp vrefp_s vrefp 20
rrn vrefn_s vrefn 20
rcm vcm_s vcm 20

* adder output stand-in, 1 kohm per side
vap ap_s 0 {0.6 + (threshold + residue)/2}
van an_s 0 {0.6 - (threshold + residue)/2}
rap ap_s ap 1k
ran an_s an 1k

* quantizer under test
xdac ap an topp topn ph_add ph_addb up2 up1 up0 dn2 dn1 dn0 up2b up1b up0b dn2b dn1b dn0b vrefp vrefn vcm vdda vssa cdac4
xcmp topp topn clk outp outn rdy vdda vssa strongarm

* capture register, a shift chain clocked by ready
xq0 q0 q0n rdy outp rstb vdda vssa sg13g2_dfrbp_1
xq1 q1 q1n rdy q0 rstb vdda vssa sg13g2_dfrbp_1
xq2 q2 q2n rdy q1 rstb vdda vssa sg13g2_dfrbp_1
xq3 q3 q3n rdy q2 rstb vdda vssa sg13g2_dfrbp_1

* end of slot 4, with real edges through inverters
vgo go_s 0 pwl(0 0 {tstart} 0 {tstart+50p} {vdd})
xgo1 ph_add_s go_s vdda vssa sg13g2_inv_1
xgo2 ph_addb ph_add_s vdda vssa sg13g2_inv_4
xgo3 ph_add ph_addb vdda vssa sg13g2_inv_4
xgo4 rstb ph_add vdda vssa sg13g2_inv_1

* SAR logic stand-in
* XSPICE gates take the place of the logic. Each ready edge reaches the comparator clock through a
* 10 ps bridge, a 10 ps gate, a 20 ps bridge edge and two kit inverters, which is about 0.15 ns at
* ss_cold, so the logic spends the 0.3 ns of its budget between one ready and the next re-arm.
* The printed sar_logic_ns is that time, measured at the second decision.
abrin [go_s rdy outp outn] [go rdy_d outp_d outn_d] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
azero [go_zero] [zero] bridge_in
vzero go_zero 0 0
ainv1 go rst inv
ainv2 rdy_d rdyn_d inv
ainv3 s4 s4n inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aclk [go rdyn_d s4n] clk_d and3
.model and3 d_and(rise_delay=10p fall_delay=10p)
as1 go rdy_d zero rst s1 s1n ff
as2 s1 rdy_d zero rst s2 s2n ff
as3 s2 rdy_d zero rst s3 s3n ff
as4 s3 rdy_d zero rst s4 s4n_unused ff
adn2 outp_d s1 zero rst dn2_d dn2n_unused ff
aup2 outn_d s1 zero rst up2_d up2n_unused ff
adn1 outp_d s2 zero rst dn1_d dn1n_unused ff
aup1 outn_d s2 zero rst up1_d up1n_unused ff
adn0 outp_d s3 zero rst dn0_d dn0n_unused ff
aup0 outn_d s3 zero rst up0_d up0n_unused ff
.model ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p)
abrout [clk_d dn2_d up2_d dn1_d up1_d dn0_d up0_d] [clk_s dn2_s up2_s dn1_s up1_s dn0_s up0_s] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* line drivers
xck1 clkb clk_s vdda vssa sg13g2_inv_2
xck2 clk clkb vdda vssa sg13g2_inv_4
xd21 dn2b dn2_s vdda vssa sg13g2_inv_1
xd22 dn2 dn2b vdda vssa sg13g2_inv_2
xu21 up2b up2_s vdda vssa sg13g2_inv_1
xu22 up2 up2b vdda vssa sg13g2_inv_2
xd11 dn1b dn1_s vdda vssa sg13g2_inv_1
xd12 dn1 dn1b vdda vssa sg13g2_inv_2
xu11 up1b up1_s vdda vssa sg13g2_inv_1
xu12 up1 up1b vdda vssa sg13g2_inv_2
xd01 dn0b dn0_s vdda vssa sg13g2_inv_1
xd02 dn0 dn0b vdda vssa sg13g2_inv_2
xu01 up0b up0_s vdda vssa sg13g2_inv_1
xu02 up0 up0b vdda vssa sg13g2_inv_2

* loads of the comparator outputs in the real logic
cbr1 outp 0 5f
cbr2 outn 0 5f

.options method=gear reltol=1e-4
.save v(vdda) v(ph_add) v(rdy) v(outp) v(outn) v(q0) v(q1) v(q2) v(q3) v(topp) v(topn) v(clk)

.control
set num_threads=1
let worst = 0
let codes_ok = 1
let lead_min = 1
let shift = 0

* The first run sits 5 mV below the nominal threshold and gives the threshold error of the
* DAC steps, so the later residues are set against the real threshold.
foreach r -5e-3 1e-4 -1e-4 1e-3 5e-3
  let resid = $r - shift
  alterparam residue = $&resid
  reset
  echo "sar: residue $r V"
  tran 5p 8.5n
  let half = v(vdda)[0]/2
  meas tran tend when v(ph_add)=$&half fall=1
  meas tran tlast when v(rdy)=$&half rise=4
  meas tran tclk4 when v(clk)=$&half rise=4
  meas tran trdy2 when v(rdy)=$&half rise=2
  meas tran tclkf2 when v(clk)=$&half fall=2
  meas tran trdyf2 when v(rdy)=$&half fall=2
  meas tran tclk3 when v(clk)=$&half rise=3
  let logic = (tclkf2 - trdy2 + tclk3 - trdyf2)*1e9
  let took = (tlast - tend)*1e9
  if took > worst
    let worst = took
  end

  * residue seen by the last decision
  let dtop = v(topp) - v(topn)
  let tbefore = tclk4 - 20p
  meas tran seen find dtop at=$&tbefore
  if shift eq 0
    let shift = seen - resid
  end
  let seen_mv = seen*1e3

  * check the captured code against the input
  let code = -1
  let n = length(v(q0)) - 1
  let code = 8*(v(q3)[n] gt half) + 4*(v(q2)[n] gt half) + 2*(v(q1)[n] gt half) + (v(q0)[n] gt half)
  if $r > 0
    let want = 9
  else
    let want = 8
  end
  if code ne want
    let codes_ok = 0
  end

  * bit lead over each ready edge
  let tb = 0
  let i = 1
  while i <= n
    let was = v(outp)[i-1] - v(outn)[i-1]
    let now = v(outp)[i] - v(outn)[i]
    if was*now < 0
      let tb = time[i]
    end
    if v(rdy)[i-1] < half
      if v(rdy)[i] >= half
        let lead = (time[i] - tb)*1e9
        if lead < lead_min
          let lead_min = lead
        end
      end
    end
    let i = i + 1
  end
  echo "sar_res_$r = $&took ns, code $&code, residue seen $&seen_mv mV"
end

echo "sar_time_ns = $&worst"
echo "sar_code_ok = $&codes_ok"
echo "sar_lead_ns = $&lead_min"
echo "sar_logic_ns = $&logic"
.endc
.end
