* shared OTA closed-loop DC gain
.include ../cells/biasgen.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/core.spice

* The clock runs at half rate (50 ns period, 3.125 ns slots) so that every
* integration phase settles far below the gain error being measured.
.param slot=3.125n period={16*slot} edge=80p
.param amp=0.15

* supplies, bias current and references
vdd vdda 0 {vdd}
iib vdda ibias 10u
rib vdda ibias 100meg
vcmsrc vcms 0 0.6
rcm vcms vcm 50

* control lines with real edges
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst ph_rst 0 pulse(0 {vdd} 0 {edge} {edge} {slot-edge} {8*slot})
vrstb ph_rstb 0 pulse({vdd} 0 0 {edge} {edge} {slot-edge} {8*slot})
vi2 ph_i2 0 pulse(0 {vdd} {slot} {edge} {edge} {7*slot-edge} {period})
vi2b ph_i2b 0 pulse({vdd} 0 {slot} {edge} {edge} {7*slot-edge} {period})
vi1 ph_i1 0 pulse(0 {vdd} {9*slot} {edge} {edge} {7*slot-edge} {period})
vi1b ph_i1b 0 pulse({vdd} 0 {9*slot} {edge} {edge} {7*slot-edge} {period})

* output level staircase
* The sampled difference steps at the start of each integrator 1 phase from
* period 8 on, one period a level, so that x1 takes -amp .. +amp differential
* in 7 steps. Ci1 is reset in every integrator 2 phase.
vstep vd 0 pwl(0 {-amp}
+ {8*period+9*slot} {-amp} {8*period+9*slot+edge} {-2*amp/3}
+ {9*period+9*slot} {-2*amp/3} {9*period+9*slot+edge} {-amp/3}
+ {10*period+9*slot} {-amp/3} {10*period+9*slot+edge} 0
+ {11*period+9*slot} 0 {11*period+9*slot+edge} {amp/3}
+ {12*period+9*slot} {amp/3} {12*period+9*slot+edge} {2*amp/3}
+ {13*period+9*slot} {2*amp/3} {13*period+9*slot+edge} {amp})
evp vinp 0 vol='0.6+v(vd)/2'
evn vinn 0 vol='0.6-v(vd)/2'
rvp vinp vinpr 50
rvn vinn vinnr 50

xbias ibias pd pdb vcmi iadd vbp vbpc vbn vbcm vdda 0 biasgen
vadd iadd addload 0
radd vdda addload 60k
xcore s1p s1n x1p x1n s2p s2n x2p x2n vcmi vcm ph_i1 ph_i1b ph_i2 ph_i2b ph_rst ph_rstb
+ pd pdb vbp vbpc vbn vbcm vdda 0 core

* bench switch
* The PMOS carries it at 0.6 V and ss_cold (61 kohm um): 32 um puts Cs1 at 1 ns, so
* every phase ends 20 time constants after its step. 8 um gave 3.6 ns and read the
* OTA 7 dB low at ss_cold.
.subckt tg a b on off vdda vssa
xn a on b vssa sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xp a off b vdda sg13_lv_pmos w=32u l=0.13u ng=4 as=9.6p ad=9.6p ps=64.6u pd=64.6u
.ends tg

* integrator 1 stand-in, reset and sampling while integrator 2 runs
xcs1p u1p s1p cap_cmim w=18.2u l=18.2u
xcs1n u1n s1n cap_cmim w=18.2u l=18.2u
xci1p s1p x1p cap_cmim w=18.2u l=18.2u
xci1n s1n x1n cap_cmim w=18.2u l=18.2u
xcd1p s1p vcm cap_cmim w=18.8u l=18.8u
xcd1n s1n vcm cap_cmim w=18.8u l=18.8u
xl1p x1p 0 cap_cmim w=13.1u l=13.1u
xl1n x1n 0 cap_cmim w=13.1u l=13.1u
xt1p u1p vinpr ph_i2 ph_i2b vdda 0 tg
xt1n u1n vinnr ph_i2 ph_i2b vdda 0 tg
xh1p u1p vcm ph_i1 ph_i1b vdda 0 tg
xh1n u1n vcm ph_i1 ph_i1b vdda 0 tg
xr1p s1p vcmi ph_i2 ph_i2b vdda 0 tg
xr1n s1n vcmi ph_i2 ph_i2b vdda 0 tg
xo1p x1p vcm ph_i2 ph_i2b vdda 0 tg
xo1n x1n vcm ph_i2 ph_i2b vdda 0 tg

* integrator 2 stand-in at zero output, reset while integrator 1 runs
xcs2p u2p s2p cap_cmim w=11.5u l=11.5u
xcs2n u2n s2n cap_cmim w=11.5u l=11.5u
xci2p s2p x2p cap_cmim w=11.5u l=11.5u
xci2n s2n x2n cap_cmim w=11.5u l=11.5u
xl2p x2p 0 cap_cmim w=13.6u l=13.6u
xl2n x2n 0 cap_cmim w=13.6u l=13.6u
xh2p u2p vcm ph_i2 ph_i2b vdda 0 tg
xh2n u2n vcm ph_i2 ph_i2b vdda 0 tg
xt2p u2p vcm ph_i1 ph_i1b vdda 0 tg
xt2n u2n vcm ph_i1 ph_i1b vdda 0 tg
xr2p s2p vcmi ph_i1 ph_i1b vdda 0 tg
xr2n s2n vcmi ph_i1 ph_i1b vdda 0 tg
xo2p x2p vcm ph_i1 ph_i1b vdda 0 tg
xo2n x2n vcm ph_i1 ph_i1b vdda 0 tg

.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-13
.control
set num_threads=1
save x1p x1n s1p s1n x2p x2n vbcm xcore.outp xcore.outn vcm
tran 0.1n 800n
let dout = v(x1p) - v(x1n)
let din = v(s1n) - v(s1p)
let cmerr = 1000*((v(xcore.outp) + v(xcore.outn))/2 - v(vcm))

* sample x1 and the OTA input at the end of each integrator 1 phase
let nlev = 7
let failed = 0
let vo = vector(nlev)
let vi = vector(nlev)
let worst_cm = 0
let k = 0
while k < nlev
  let tk = (9 + k) * 50n - 0.4n
  let tk2 = tk - 25n
  let xo = 99
  let xi = 99
  let c1 = 999
  let c2 = 999
  meas tran xo find dout at=tk
  meas tran xi find din at=tk
  meas tran c1 find cmerr at=tk
  meas tran c2 find cmerr at=tk2
  if xo = 99 | xi = 99 | c1 = 999 | c2 = 999
    echo measurement failed at level $&k
    let failed = 1
  end
  let vo[k] = xo
  let vi[k] = xi
  echo level $&k: vout_diff = $&xo vin_diff = $&xi, output common mode $&c1 mV and $&c2 mV from vcm
  if abs(c1) > worst_cm
    let worst_cm = abs(c1)
  end
  if abs(c2) > worst_cm
    let worst_cm = abs(c2)
  end
  let k = k + 1
end

* take the smallest gain between neighbouring levels
let gmin = 1e9
let k = 0
while k < nlev - 1
  let ginc = (vo[k+1] - vo[k]) / (vi[k+1] - vi[k])
  echo step $&k: gain = $&ginc
  if abs(ginc) < gmin
    let gmin = abs(ginc)
  end
  let k = k + 1
end
let gain_db = 20*log10(gmin)
let ota_cm_mv = worst_cm
if failed
  let gain_db = -999
  let ota_cm_mv = 999
end
print gain_db ota_cm_mv
.endc
.end
