Logic co-simulation through d_cosim

.param vdd=1.2

* clock with a stop window
Vclkraw clkraw 0 pulse(0 {vdd} 0.75625n 50p 50p 0.73125n 1.5625n)
Vclken clken 0 pwl(0 1 1011.2375n 1 1011.2875n 0 1031.5500n 0 1031.6000n 1)
Bclk clk 0 V = v(clkraw)*v(clken)

* reset and power-down
Vrst rst_n 0 pwl(0 0 3n 0 3.05n {vdd})
Vpd pd 0 pwl(0 0 1015.0000n 0 1015.0500n {vdd} 1040.5000n {vdd} 1040.5500n 0)

* adder output in quantizer steps, one value a period
Vx x 0 pwl(0.0000n 7.5 33.9188n 7.5 33.9688n 3.5 58.9188n 3.5 58.9688n 12.5 83.9187n 12.5 83.9688n 0.5 108.9187n 0.5 108.9688n 15.5 133.9187n 15.5 133.9688n 9.5 158.9187n 9.5 158.9688n 5.5 183.9187n 5.5 183.9688n 14.5 208.9187n 14.5 208.9688n 1.5 233.9187n 1.5 233.9688n 11.5 258.9187n 11.5 258.9688n 6.5 283.9188n 6.5 283.9688n 2.5 308.9187n 2.5 308.9688n 5.5 333.9188n 5.5 333.9688n 13.5 358.9187n 13.5 358.9688n 8.5 383.9188n 8.5 383.9688n 4.5 408.9187n 4.5 408.9688n 10.5 433.9188n 10.5 433.9688n 15.5 458.9187n 15.5 458.9688n 15.5 483.9187n 15.5 483.9688n 0.5 508.9187n 0.5 508.9687n 0.5 533.9187n 0.5 533.9687n 7.5 558.9188n 7.5 558.9688n 8.5 583.9187n 8.5 583.9688n 3.5 608.9187n 3.5 608.9688n 12.5 633.9187n 12.5 633.9687n 9.5 658.9188n 9.5 658.9688n 14.5 683.9187n 14.5 683.9688n 1.5 708.9187n 1.5 708.9687n 6.5 733.9187n 6.5 733.9687n 11.5 758.9187n 11.5 758.9688n 2.5 783.9187n 2.5 783.9688n 13.5 808.9187n 13.5 808.9687n 4.5 833.9187n 4.5 833.9687n 10.5 858.9187n 10.5 858.9688n 5.5 883.9187n 5.5 883.9688n 15.5 908.9187n 15.5 908.9687n 7.5 933.9187n 7.5 933.9687n 0.5 958.9188n 0.5 958.9688n 9.5 983.9188n 9.5 983.9688n 3.5)

* comparator stand-in, thresholds follow the CDAC groups
Bcmpp cmp_p_src 0 V = {vdd}*u(v(x) - 8 - (4*(v(dn2)-v(up2)) + 2*(v(dn1)-v(up1)) + v(dn0)-v(up0))/{vdd})
Rcmpp cmp_p_src cmp_p 1k
Ccmpp cmp_p 0 20f
Bcmpn cmp_n 0 V = {vdd} - v(cmp_p)
Vrdyen rdy_en 0 pwl(0.0000n {vdd} 315.9062n {vdd} 315.9562n 0 324.2437n 0 324.2937n {vdd} 636.7437n {vdd} 636.7937n 0 649.2437n 0 649.2937n {vdd})
Aclkin [cmp_clk rdy_en] [cmp_clk_s rdy_en_s] to_digital
Adelay cmp_clk_s cmp_rdy_raw ready_delay
Agate [cmp_rdy_raw rdy_en_s] cmp_rdy_s gate_and
Ardy [cmp_rdy_s] [cmp_rdy] to_analog
.model ready_delay d_buffer rise_delay=0.6n fall_delay=0.3n
.model gate_and d_and rise_delay=1p fall_delay=1p

* logic
Ain [clk rst_n pd cmp_p cmp_n cmp_rdy] [clk_d rst_n_d pd_d cmp_p_d cmp_n_d cmp_rdy_d] to_digital
Alogic [clk_d rst_n_d pd_d cmp_p_d cmp_n_d cmp_rdy_d]
+ [ph_rst_d ph_trk_d ph_i2_d ph_add_d ph_ca2_d ph_i1_d cmp_clk_d up2_d up1_d up0_d dn2_d dn1_d dn0_d dac_o_d dac14_d dac13_d dac12_d dac11_d dac10_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d code3_d code2_d code1_d code0_d pd_a_d cut_d zi1_d zi2_d ovl_d]
+ logic
Aout [ph_rst_d ph_trk_d ph_i2_d ph_add_d ph_ca2_d ph_i1_d cmp_clk_d up2_d up1_d up0_d dn2_d dn1_d dn0_d dac_o_d dac14_d dac13_d dac12_d dac11_d dac10_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d code3_d code2_d code1_d code0_d pd_a_d cut_d zi1_d zi2_d ovl_d]
+ [ph_rst ph_trk ph_i2 ph_add ph_ca2 ph_i1 cmp_clk up2 up1 up0 dn2 dn1 dn0 dac_o dac14 dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code3 code2 code1 code0 pd_a cut zi1 zi2 ovl] to_analog
.model logic d_cosim simulation="build/cosim/cosim_wrap.so" delay=50p
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
save x cmp_rdy ph_rst ph_trk ph_i2 ph_add ph_ca2 ph_i1 cmp_clk up2 up1 up0 dn2 dn1 dn0 dac_o dac14 dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code3 code2 code1 code0 pd_a cut zi1 zi2 ovl
tran 1.5625n 1050.0000n 0 50p

* find slot 0 of the first period
let t0 = -1
meas tran t0 when v(ph_trk)=0.6 rise=1
let tslot = 1.5625n
let nper = 40
if t0 lt 0
  echo phases never started
  let t0 = 0
end

* count decisions per period and time the last one
let decision_errors = 0
let sar_last_bit_ns = 0
let expected_decisions = vector(40)*0 + 4
let expected_decisions[12] = 2
let expected_decisions[25] = 0
let p = 0
while p lt nper
  let t4 = t0 + (16*p + 4)*tslot
  let t9 = t0 + (16*p + 9)*tslot
  let t16 = t0 + (16*p + 16)*tslot
  let n = expected_decisions[p]
  let nnext = n + 1
  if n gt 0
    let tlast = -1
    meas tran tlast when v(cmp_rdy)=0.6 rise=$&n from=$&t4 to=$&t9
    if tlast lt 0
      echo period $&p: fewer than $&n decisions
      let decision_errors = decision_errors + 1
    else
      if n eq 4
        let sar_last_bit_ns = max(sar_last_bit_ns, (tlast - t4)*1e9)
      end
    end
  end
  let textra = -1
  meas tran textra when v(cmp_rdy)=0.6 rise=$&nnext from=$&t4 to=$&t16
  if textra gt 0
    echo period $&p: more than $&n decisions
    let decision_errors = decision_errors + 1
  end
  let p = p + 1
end

* check pd with the clock stopped and the restart
let pd_errors = 0
let tpd = -1
meas tran tpd when v(pd_a)=0.6 rise=1 from=1014.0000n
let pd_a_delay_ps = (tpd - 1.015025e-06)*1e12
if (tpd lt 0) or (pd_a_delay_ps gt 200)
  echo pd_a did not rise with the clock stopped
  let pd_errors = pd_errors + 1
end
let trel = -1
meas tran trel when v(pd_a)=0.6 fall=1 from=1040.5000n
let release_edge = 1.042994e-06
let pd_a_release_ps = (trel - release_edge)*1e12
if (trel lt 0) or (abs(pd_a_release_ps) gt 200)
  echo pd_a release not on the second edge after pd falls
  let pd_errors = pd_errors + 1
end

* sample the outputs around pd
* pd with the clock stopped
foreach name ph_rst ph_trk ph_i2 ph_add ph_ca2 ph_i1 cmp_clk dac_o up2 dn2 zi1 zi2 ovl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14
  meas tran probe find v($name) at=1015.5000n
  if probe gt 0.6
    echo pd with the clock stopped: $name high
    let pd_errors = pd_errors + 1
  end
end
foreach name pd_a
  meas tran probe find v($name) at=1015.5000n
  if probe lt 0.6
    echo pd with the clock stopped: $name low
    let pd_errors = pd_errors + 1
  end
end
* pd with the clock running
foreach name ph_rst ph_trk ph_i2 ph_add ph_ca2 ph_i1 cmp_clk dac_o up2 dn2 zi1 zi2 ovl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14
  meas tran probe find v($name) at=1035.0000n
  if probe gt 0.6
    echo pd with the clock running: $name high
    let pd_errors = pd_errors + 1
  end
end
foreach name pd_a
  meas tran probe find v($name) at=1035.0000n
  if probe lt 0.6
    echo pd with the clock running: $name low
    let pd_errors = pd_errors + 1
  end
end
* released before slot 0
foreach name ph_rst ph_trk ph_i2 ph_add ph_ca2 ph_i1 cmp_clk dac_o up2 dn2 pd_a zi1 zi2 ovl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14
  meas tran probe find v($name) at=1043.5938n
  if probe gt 0.6
    echo released before slot 0: $name high
    let pd_errors = pd_errors + 1
  end
end
* slot 0 after release
foreach name ph_i2 ph_add ph_ca2 ph_i1 cmp_clk dac_o up2 dn2 pd_a zi2 ovl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14
  meas tran probe find v($name) at=1045.2563n
  if probe gt 0.6
    echo slot 0 after release: $name high
    let pd_errors = pd_errors + 1
  end
end
foreach name ph_rst ph_trk zi1
  meas tran probe find v($name) at=1045.2563n
  if probe lt 0.6
    echo slot 0 after release: $name low
    let pd_errors = pd_errors + 1
  end
end
* slot 1 after release
foreach name ph_rst ph_add ph_ca2 ph_i1 cmp_clk dac_o up2 dn2 pd_a zi2 ovl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13 dac14
  meas tran probe find v($name) at=1046.8188n
  if probe gt 0.6
    echo slot 1 after release: $name high
    let pd_errors = pd_errors + 1
  end
end
foreach name ph_trk ph_i2 zi1
  meas tran probe find v($name) at=1046.8188n
  if probe lt 0.6
    echo slot 1 after release: $name low
    let pd_errors = pd_errors + 1
  end
end

* sample every slot at mid-slot
linearize v(ph_rst) v(ph_trk) v(ph_i2) v(ph_add) v(ph_ca2) v(ph_i1) v(cmp_clk) v(up2) v(up1) v(up0) v(dn2) v(dn1) v(dn0) v(dac_o) v(dac14) v(dac13) v(dac12) v(dac11) v(dac10) v(dac9) v(dac8) v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(code3) v(code2) v(code1) v(code0) v(pd_a) v(cut) v(zi1) v(zi2) v(ovl)
let t0 = tran1.t0
let tslot = tran1.tslot
let nper = tran1.nper
let decision_errors = tran1.decision_errors
let sar_last_bit_ns = tran1.sar_last_bit_ns
let pd_errors = tran1.pd_errors
let pd_a_delay_ps = tran1.pd_a_delay_ps
let pd_a_release_ps = tran1.pd_a_release_ps
let i0 = floor(t0/tslot) + 1
let phase_errors = 0
let code_errors = 0
let dwa_errors = 0
let cut_errors = 0
let cut_count = 0
let expected_code = vector(40)
let expected_code[0] = 7
let expected_code[1] = 3
let expected_code[2] = 12
let expected_code[3] = 0
let expected_code[4] = 15
let expected_code[5] = 9
let expected_code[6] = 5
let expected_code[7] = 14
let expected_code[8] = 1
let expected_code[9] = 11
let expected_code[10] = 6
let expected_code[11] = 2
let expected_code[12] = 6
let expected_code[13] = 13
let expected_code[14] = 8
let expected_code[15] = 4
let expected_code[16] = 10
let expected_code[17] = 15
let expected_code[18] = 15
let expected_code[19] = 0
let expected_code[20] = 0
let expected_code[21] = 7
let expected_code[22] = 8
let expected_code[23] = 3
let expected_code[24] = 12
let expected_code[25] = 8
let expected_code[26] = 14
let expected_code[27] = 1
let expected_code[28] = 6
let expected_code[29] = 11
let expected_code[30] = 2
let expected_code[31] = 13
let expected_code[32] = 4
let expected_code[33] = 10
let expected_code[34] = 5
let expected_code[35] = 15
let expected_code[36] = 7
let expected_code[37] = 0
let expected_code[38] = 9
let expected_code[39] = 3
let expected_cut = vector(40)*0
let expected_cut[12] = 1
let expected_cut[25] = 1
let pointer = 0
let p = 0
while p lt nper
  let s = 0
  while s lt 16
    let idx = i0 + 16*p + s
    let bad = ((v(ph_rst)[idx] gt 0.6) ne ((s eq 0) or (s eq 8)))
    let bad = bad + ((v(ph_trk)[idx] gt 0.6) ne (s le 1))
    let bad = bad + ((v(ph_i2)[idx] gt 0.6) ne ((s ge 1) and (s le 7)))
    let bad = bad + ((v(ph_add)[idx] gt 0.6) ne ((s ge 2) and (s le 3)))
    let bad = bad + ((v(ph_ca2)[idx] gt 0.6) ne ((s ge 4) and (s le 7)))
    let bad = bad + ((v(zi1)[idx] gt 0.6) ne ((p lt 8) and (s le 1)))
    let bad = bad + ((v(zi2)[idx] gt 0.6) ne ((p lt 8) and (s ge 9)))
    let bad = bad + (v(ovl)[idx] gt 0.6)
    let bad = bad + ((v(ph_i1)[idx] gt 0.6) ne (s ge 9))
    let bad = bad + ((v(dac_o)[idx] gt 0.6) ne ((s ge 9) or ((s eq 0) and (p gt 0))))
    if (s ge 9) or (s le 3)
      let bad = bad + (v(cmp_clk)[idx] gt 0.6)
    end
    if (s ge 12) or (s le 3)
      let bad = bad + (v(up2)[idx] gt 0.6) + (v(up1)[idx] gt 0.6) + (v(up0)[idx] gt 0.6) + (v(dn2)[idx] gt 0.6) + (v(dn1)[idx] gt 0.6) + (v(dn0)[idx] gt 0.6)
    end
    if (s ge 1) and (s le 8)
      let bad = bad + (v(dac0)[idx] gt 0.6) + (v(dac1)[idx] gt 0.6) + (v(dac2)[idx] gt 0.6) + (v(dac3)[idx] gt 0.6) + (v(dac4)[idx] gt 0.6) + (v(dac5)[idx] gt 0.6) + (v(dac6)[idx] gt 0.6) + (v(dac7)[idx] gt 0.6) + (v(dac8)[idx] gt 0.6) + (v(dac9)[idx] gt 0.6) + (v(dac10)[idx] gt 0.6) + (v(dac11)[idx] gt 0.6) + (v(dac12)[idx] gt 0.6) + (v(dac13)[idx] gt 0.6) + (v(dac14)[idx] gt 0.6)
    end
    if bad gt 0
      echo period $&p slot $&s: phase error
      let phase_errors = phase_errors + 1
    end
    let s = s + 1
  end

  let idx = i0 + 16*p + 12
  let code = 8*(v(code3)[idx] gt 0.6) + 4*(v(code2)[idx] gt 0.6) + 2*(v(code1)[idx] gt 0.6) + (v(code0)[idx] gt 0.6)
  if code ne expected_code[p]
    echo period $&p: code $&code
    let code_errors = code_errors + 1
  end
  let flag = (v(cut)[idx] gt 0.6)
  let cut_count = cut_count + flag
  if flag ne expected_cut[p]
    echo period $&p: cut flag $&flag
    let cut_errors = cut_errors + 1
  end
  let kk = expected_code[p]
  let inext = i0 + 16*(p + 1)
  let u = 0
  while u lt 15
    let offset = (u - pointer + 15) % 15
    let want = offset lt kk
    let got = v(dac$&u)[idx]
    let gotnext = got
    if p lt nper - 1
      let gotnext = v(dac$&u)[inext]
    end
    if ((got gt 0.6) ne want) or ((gotnext gt 0.6) ne want)
      echo period $&p: unit $&u select wrong
      let dwa_errors = dwa_errors + 1
    end
    let u = u + 1
  end
  let pointer = (pointer + kk) % 15
  let p = p + 1
end

let failures = phase_errors + code_errors + dwa_errors + cut_errors + decision_errors + pd_errors
echo periods = $&nper
echo phase_errors = $&phase_errors
echo code_errors = $&code_errors
echo dwa_errors = $&dwa_errors
echo decision_errors = $&decision_errors
echo cut_errors = $&cut_errors
echo cut_count = $&cut_count
echo pd_errors = $&pd_errors
echo sar_last_bit_ns = $&sar_last_bit_ns
echo pd_a_delay_ps = $&pd_a_delay_ps
echo pd_a_release_ps = $&pd_a_release_ps
echo failures = $&failures
.endc

.end
