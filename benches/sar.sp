* SAR quantizer timing with the capture register

.include ../cells/drivers.spice
.include ../cells/strongarm.spice
.include ../cells/cdac4.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param residue=0
.param threshold=22.22m
.param slot=1.5625n
.param tadd=1.2n
.param tarm={tadd + 2*slot}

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
xdac ap an topp topn ph_add ph_addb up2 up1 up0 dn2 dn1 dn0 up2b up1b up0b dn2b dn1b dn0b vrefp vrefn vcm smp vdda vssa cdac4
xcmp topp topn cmp_clk smp outp outn rdy vdda vssa strongarm

* capture register, a shift chain clocked by ready
xq0 q0 q0n rdy outp rstb vdda vssa sg13g2_dfrbp_1
xq1 q1 q1n rdy q0 rstb vdda vssa sg13g2_dfrbp_1
xq2 q2 q2n rdy q1 rstb vdda vssa sg13g2_dfrbp_1
xq3 q3 q3n rdy q2 rstb vdda vssa sg13g2_dfrbp_1
vrstb rstb 0 {vdd}

* loads of the comparator outputs in the real logic
cbr1 outp 0 5f
cbr2 outn 0 5f

* the loop's own drivers
xph vssa vssa vssa l_add vssa vssa l_cmpclk vssa
+ ph_rst ph_rstb ph_trk ph_trkb ph_trkd ph_trkdb ph_i2 ph_i2b ph_add ph_addb ph_addd ph_adddb
+ ph_ca2 ph_ca2b ph_i1 ph_i1b ph_i1d ph_i1db cmp_clk pd pdb vdda vssa drvphase
xup2 l_up2 up2 up2b vdda vssa drvdac
xup1 l_up1 up1 up1b vdda vssa drvdac
xup0 l_up0 up0 up0b vdda vssa drvdac
xdn2 l_dn2 dn2 dn2b vdda vssa drvdac
xdn1 l_dn1 dn1 dn1b vdda vssa drvdac
xdn0 l_dn0 dn0 dn0b vdda vssa drvdac

* adder phase, slots 2 and 3, registered on CLK and out of the logic 50 ps later with 30 ps edges
* Start in the adder phase so the top plates have a DC path, then give the bootstrap capacitor
* 1 ns of its off phase.
vadd l_add 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 {tadd+50p} 0 {tadd+80p} {vdd} {tarm+50p} {vdd} {tarm+80p} 0)

* SAR logic stand-in
* XSPICE gates take the place of the logic with its d_cosim timing: 10 ps into the logic,
* 50 ps through it and 30 ps edges out. sar_arm rises on the CLK edge that ends slot 3.
varm arm_s 0 pwl(0 0 {tarm-11p} 0 {tarm-10p} {vdd})
abrin [arm_s rdy outp] [arm rdy_d cmp_p] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
azero [zero_s] [zero] bridge_in
vzero zero_s 0 0
ainv1 arm clear inv
ainv2 rdy_d rdyn inv
ainv3 p0 p0n inv
ainv4 cmp_p cmp_pn inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)

* comparator clock while armed, ready low and bits left
aclk [arm rdyn p0n] cmpclk_d and3
.model and3 d_and(rise_delay=48p fall_delay=48p)

* one-hot bit pointer, shifted on ready
ap4 zero rdy_d clear zero p4 p4n ffp
ap3 p4 rdy_d zero clear p3 p3n ffp
ap2 p3 rdy_d zero clear p2 p2n ffp
ap1 p2 rdy_d zero clear p1 p1n ffp
ap0 p1 rdy_d zero clear p0 p0n_unused ffp
.model ffp d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)

* decision registers of the three DAC groups, written on ready while their bit is pending
aj2 [p4 cmp_p] j2 and2
ak2 [p4 cmp_pn] k2 and2
aj1 [p3 cmp_p] j1 and2
ak1 [p3 cmp_pn] k1 and2
aj0 [p2 cmp_p] j0 and2
ak0 [p2 cmp_pn] k0 and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
adn2 j2 k2 rdy_d zero clear dn2_d dn2n_unused ffb
aup2 k2 j2 rdy_d zero clear up2_d up2n_unused ffb
adn1 j1 k1 rdy_d zero clear dn1_d dn1n_unused ffb
aup1 k1 j1 rdy_d zero clear up1_d up1n_unused ffb
adn0 j0 k0 rdy_d zero clear dn0_d dn0n_unused ffb
aup0 k0 j0 rdy_d zero clear up0_d up0n_unused ffb
.model ffb d_jkff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)

abrout [cmpclk_d dn2_d up2_d dn1_d up1_d dn0_d up0_d] [l_cmpclk l_dn2 l_up2 l_dn1 l_up1 l_dn0 l_up0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p)

.options method=gear reltol=1e-4
.save v(vdda) v(ph_add) v(rdy) v(outp) v(outn) v(q0) v(q1) v(q2) v(q3) v(topp) v(topn) v(cmp_clk) v(smp) v(xdac.gb)

.control
set num_threads=1
let worst = 0
let codes_ok = 1
let lead_min = 1
let gate_min = 1

* The first two runs, 5 mV either side of the nominal threshold, give the threshold and gain
* of the whole quantizer (DAC steps, sampling charge and the comparator's clock kick), and the
* later residues are set against them. The residue seen is the differential input averaged
* over the first 0.1 ns of the last evaluation, which is what the input pair integrates.
let gain = 1
let offset = 0
let first = 0
foreach r -5e-3 5e-3 1e-4 -1e-4 1e-3 -1e-3
  let resid = ($r - offset)/gain
  alterparam residue = $&resid
  reset
  echo "sar: residue $r V"
  tran 5p 12.3n
  let half = v(vdda)[0]/2
  let tarm = 1.2e-9 + 2*1.5625e-9
  meas tran tlast when v(rdy)=$&half rise=4
  meas tran tclk4 when v(cmp_clk)=$&half rise=4
  let took = (tlast - tarm)*1e9
  if took > worst
    let worst = took
  end

  * enable after the sampling line has passed vcm
  meas tran tgb when v(xdac.gb)=0.6 fall=last
  meas tran ten when v(smp)=$&half rise=last
  let gate = (ten - tgb)*1e9
  if gate < gate_min
    let gate_min = gate
  end

  * residue seen by the last decision
  let dtop = v(topp) - v(topn)
  let tfrom = tclk4
  let tto = tclk4 + 100p
  meas tran seen avg dtop from=$&tfrom to=$&tto
  if $r eq -5e-3
    let first = seen
  end
  if $r eq 5e-3
    let gain = (seen - first)/10e-3
    let offset = seen - 5e-3*gain
  end
  let seen_mv = seen*1e3

  * check the captured code against the input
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
echo "sar_gate_ns = $&gate_min"
.endc
.end
