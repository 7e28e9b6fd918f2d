Design notes
============

Each entry is a failure met while the modulator was built, with its cause and the fix.

Loop simulation time
--------------------

The first loop runs took 2.1 s of CPU per simulated nanosecond, so 192 periods would have
needed about 2.8 hours against the 30 to 45 minutes planned. Device evaluation of the PSP
models took 88% of the time (about 11 us per MOSFET and Newton iteration), and the time step
was held small everywhere for three reasons:

* XSPICE lowers the transient tolerance trtol from 7 to 1 for the whole circuit as soon as one
  code model (d_cosim and its bridges) is present. The loop deck sets ``xtrtol=7``, which gives
  the analog circuit the same truncation-error control as every other bench of the project.
  reltol stays at 1e-4.
* ngspice caps the step at the print step unless a maximum step is given. The loop deck gives
  1 ns and lets the truncation error decide.
* A 20 fF capacitor on the CLK pin made every clock edge a stiff RC event. A logic input pin
  has a few femtofarads, which with the 50 ohm source is a time constant of well under 1 ps, so
  the pin is now modelled by its source resistance alone.

Each clock edge still costs about ten time points, because every event of the logic forces an
analog breakpoint. The switch drivers lost 44 MOSFETs (the delayed copies now use two extra
inverters, and each feedback DAC unit has one driver: the p-side plate drives the gates of the
n-side pair). With the adder, comparator and capacitor DAC complete the loop costs about
1.6 s of CPU per simulated nanosecond at tt (12-period runs of the loop bench), so 192 periods
would take over two hours. The record was cut from 192 to 120 periods, which judges
57 sinc2 outputs (periods 63 to 119). A short record sees only part of the tone, so the
figure depends on the tone's phase: the bench starts the tone at 0.28 rad, which puts its zero
crossing in the middle of the judged outputs. On that record the ideal loop reads 57.5 dB and
a one-period slip reads 40.5 dB and fails the row, but a one-slot skew lowers the figure by
only 0.2 dB, because the offset fit absorbs a small delay on a short arc; the one-slot check
holds on the planned 192-period record (tests/test_measure.py). The 120 periods also fall
short of the 128 cycles that the model comparison will need. Even so, a loop run took 4014
CPU-seconds (67 minutes, 648,233 Newton iterations) at tt in the sign-off run and 61 to 68
minutes at the other corners and samples, above the 30 to 45 planned; the bench keeps
minutes = 90.

Wake-up and start-up benches
----------------------------

The first wakeup bench (four release offsets, 250 MOSFETs with d_cosim) took 124 CPU-minutes
at tt and the startup bench 23 to 26, so both were make targets outside CI. Both now drive the
real phase drivers with pulse sources at the logic's timing instead of co-simulating the
640 MHz clock, and a run takes 5 to 7 CPU-minutes, so both run in CI at every corner. The
sweep over release offsets (the slot of PD release and the point within it) is
``make wakeup-sweep``; the deck's default was first the offset chosen as the worst by
reasoning (release in slot 12, 0.9 of the way through). The sweep at tt on commit de19cb8
(``make wakeup-sweep CORNER=tt``: PD asserted in slot 0, 4, 8 or 12 and released 0.1, 0.5 or
0.9 of the way into its slot) read 0.5047 us for every slot at 0.1, 0.5041 us at 0.5 and
0.5034 us at 0.9: the slot of assertion does not matter, and a release early in its slot
costs 1.3 ns more. The deck's default is now 0.1; with it ss_cold reads 0.5794 us (0.5781 us
at 0.9 in the CI run on commit 100df06). The sweep was not run at the other corners.

Power-down leakage through VCM
------------------------------

In power-down the first CMFB parked cmc at vcm, which turned the OTA's common-mode sinks on
while the cascode gates floated, and the VCM pin then supplied about 10 uA at tt and 1.8 uA at
ff_hot, which the pd figure did not count. In power-down the CMFB now takes cmc and its
control-side reference to VSSA and precharges the sense capacitors to vcm, the cascode gates
are parked at VSSA, and pd_current_ua sums VDDA, IBIAS, VREFP, VREFN and VCM.

Operating point of the whole modulator
---------------------------------------

ngspice finds no operating point for the complete modulator, nor for it without its
comparator (gmin stepping, source stepping and the transient operating point all fail), but
every subset without the SAR capacitor DAC converges. A start from 0 V everywhere (``uic``)
left the adder off and the integrators at the rails (next entry). The loop bench therefore
first solves the modulator without its capacitor DAC and comparator in the slot-0 state, and
starts the transient from those node voltages, with the quantizer at 0 V; the first
conversion overwrites the quantizer's state.

The first loop bench kept the logic out of reset from t = 0, because a reset asserted
power-down for two clock edges, which pulled the adder's bias line to VDD, and the adder then
needed over 100 ns to recover with its 10 uA. RST_N now resets the logic alone: the analog
power-down line follows PD through its own synchronizer, which RST_N clears, so the loop bench
starts through the logic's reset and its eight held periods with the analog blocks biased.

Adder bias with a state of no current
-------------------------------------

The adder's PMOS cascode bias took its sink current from the replica node vbn, and vbn took
its current through the PMOS cascode. With vbn at 0 V the pair carried no current and stayed
there. The adder's reset connects cmc to vbn every period, and in the loop that charge sharing
pulled vbn low enough to reach the dead state: the adder's output stayed at vcm, the quantizer
read the middle code every period, and the integrators ran to the rails. The cascode bias now
has its own NMOS diode fed from iadd.

Settling bench reference
------------------------

The DAC lines and the phase edges move the floating integrator nodes (s1p, x1p) a few hundred
picoseconds before the core's switches connect the OTA, so the value at the phase edge is not
the state before the step. The settling figure counts the step from the integrator's state one
slot before the phase.

Integrator 1 settling: the DAC's offset group
----------------------------------------------

The first settle runs read 8 to 11 % for integrator 1 at tt. The output slewed past its
final value and then crept back with a time constant of about 4 ns, while the OTA's input
held about 10 mV. The offset group of the feedback DAC (7.5 units on one plate) had the
switches of a single unit, so its plate took several nanoseconds to reach its reference, and
the charge arrived long after the units' charge. Its switches now scale with its capacitance
and its driver with their gates; integrator 1 then read 0.016 % at tt.

OTA input common mode pumped by the resets
-------------------------------------------

In the first loop runs the adder's output stayed at vcm while its summing nodes carried the
whole input charge, so the quantizer saw almost nothing and the integrators ran to the rails.
The bottom-plate and input-short switches dump the integrators' and the adder's common-mode
charge into vcmi every period, and the 4 x 30 kohm divider (22 kohm source) let vcmi rise from
0.30 V to 0.46 V, where the adder's PMOS input pair and its tail no longer fit. The divider is
now 4 x 6 kohm (50 uA) with 4 pF of decoupling.

Switches at mid-rail
--------------------

At ss_cold (1.08 V, -40 C) a minimum-length NMOS with its gate at VDD has 540 kohm um at
0.6 V and the PMOS with its gate at 0 V has 61 kohm um (tables/switch_ron.csv). The first
transmission gates at vcm (8 um / 16 um) gave time constants near 2 ns on Cs1 and Cs2. Every
gate that passes a node near vcm now relies on its PMOS, sized from that table.

Logic co-simulation
-------------------

* The stock d_cosim shim of ngspice tests output bits with ``1 << i`` on an int, which breaks
  outputs above bit 31. The wrapper has 35 outputs, so rtl/rtl.mk builds a copy of the shim
  with 64-bit shifts.
* Verilator starts every register at 0, not at its reset value, so every bench holds rst_n low
  from t = 0.

Kit models
----------

A single finger much wider than 10 um gives wrong currents in the kit's PSP model. At tt, a
PMOS of W = 80 um and L = 0.5 um with one finger carried 58 uA where the same device with
ng = 8 carried 709 uA, eight times the 88.6 uA of a 10 um finger. No finger in the
modulator is wider than 10 um.

Start and overload of the loop
------------------------------

Started from its slot-0 operating point, the first cut's loop read its first codes while the
adder's and the shared OTA's output common modes were still 0.3 V off, and at ss_cold and
ss_hot both integrators ran to the rails and stayed there to the end of the record. An ideal
loop comes back once the cause ends, but the transistors do not: with the shared OTA's
summing nodes outside the input pair's range, the DAC charge no longer reaches integrator 1.
The logic now holds both integrators in reset for the first 8 periods after RST_N or PD is
released, and resets them for one period after 8 end codes (0 or 15) in a row, with OVL high
in that period. An integrator is reset outside its own phase, while its bottom plates sit at
vcmi: integrator 1 in slots 0 and 1, integrator 2 in slots 9 to 15. Transmission gates tie
its output plates to vcm, so both Ci carry vcm - vcmi and the differential state is zero.

The run length of 8 comes from the ideal loop (``python3 -m gopshare.overload``). Over tones
from DC to 1 MHz at three phases and 4096 periods, the longest run of end codes is 0 at
-3 dBFS, 1 at -2 dBFS, 2 at -1 dBFS, 4 at -0.5 dBFS and unbounded at 0 dBFS (a DC input at
full scale holds code 15). The maximum stable amplitude is therefore set at -1 dBFS, where 8
is four times the longest run, and the detector still fires within 8 periods of an input
above it. tests/test_overload.py holds both facts and checks that rtl/intreset.sv uses the
same count.

Loop bench cost and progress
----------------------------

CLK feeds only the logic, so the loop bench first made it with a digital oscillator (d_osc)
in the event domain instead of an analog pulse and a bridge. With 500 MOSFETs, a 9-period run
took 327 CPU-seconds at tt (44,915 Newton iterations, 2.50 million MOSFET evaluations a
period), which put 136 periods at about 82 CPU-minutes; in the CI run with 528 MOSFETs they
took 93 to 98 (Whole loop on the revised blocks, below). In a 58-period overload run at tt, though,
one period came out 23.44 ns long instead of 25 ns: the logic counted one clock edge twice or
lost one, while d_cosim kept reporting that ngspice's time stepped back behind its own after
rejected time points. The periods no longer lined up with the bench's pairing, and the
analysis stopped. The clock is an analog pulse through 50 ohm and a bridge again, as in every
earlier run, and the 8 % it would have saved is not taken. The bench prints its MOSFET count, iterations,
time points and CPU time, and the row loop_evaluations holds the evaluations a period at
2.8 million.

ngspice prints no progress in batch mode, and with the loop deck it printed none outside it
either. The co-simulation wrapper, which is built for simulation only, prints a line every
eighth period; the bench passes these on, and ``make sim`` shows them as they come.

Feedback DAC plates
-------------------

The n-side plate of each DAC unit was an inverter between VREFN and VREFP gated from the
p-side plate, so its gate swung only 0.7 V, and at ss_cold the plate took about 3 ns to
settle. The part of each reset step still under way when integrator 1's bottom plates opened
was trapped on the summing nodes. Each unit now has a local inverter that makes a full-swing
complement of its select line, and the plate switches are 1.5 um NMOS and 2 um PMOS: with
0.3 um NMOS a plate took 2 ns to slew at ss_cold (about 12 uA) and left 47 mV on the summing
nodes at the clear, now 2 mV. The slow n-side plates were also most of integrator 1's
settling tail during PH_I1, which went from 0.39 % to 0.14 % at ss_cold.

Bootstrapped lines at vcm
-------------------------

Integrator 1's input-plate switch to vcm was a PMOS alone (61 kohm um at 0.6 V and ss_cold)
and left a 1.3 ns tail. Integrator 1's input plates and integrator 2's input plates and X2 pin
switches now use NMOS switches on one bootstrapped line per phase (gv, gw), lifted by vcm.
The line settles at about 0.8 (vdda + vcm), set by the share of the bootstrap capacitor with
the line's load, so that no terminal pair exceeds 1.6 V at ff_hot: with a larger capacitor
the limit was broken. A 40 um switch settled worse than 20 um (0.20 % against 0.155 %),
because of its own gate load on the line. The core's output switches stay transmission gates:
with bootstrapped NMOS there, integrator 1 settled worse at ss_cold (0.29 % against 0.14 %),
and the integrators' phase margins in the stability bench fell to 25 to 27 degrees, because a
bootstrapped line has no lifted level at the bench's DC operating point.

End of the integration phase
----------------------------

The settle figure sampled the end of each phase at the phase line's half swing. There the
opening switches have already moved x2 by about 10 mV within 50 ps, so the integrator 2
figure (about 0.14 % at tt) compared the two runs' time steps rather than their settling.
The figure now takes the end of the phase where the phase line has fallen to 90 % of its
swing, before the switch begins to open, in both the run and its ten-times-longer reference.
The value a slot after the edge is printed beside it. The opening output switches still
move the x node there, by a fifth to a third of the state at ss_cold, but the integrating
capacitor's own plate is cut off before they open, so the step does not reach the stored
state (see Integrator state at the end of a phase).

Input switch and quantizer front end
------------------------------------

* The comparator could evaluate before the sample was taken: cmp_clk comes two inverters
  after the logic, while the CDAC's bootstrapped sampling gate falls three inverters and the
  bootstrap later. A device in series with the comparator's tail, gated by an inverter on the
  sampling line (smp), now holds the first evaluation until the sample is taken.
* Four decisions took 7.17 ns at ss_cold, mostly in the 0.6 um output buffers, the 1 um
  latch set devices and the clock driver's 0.16 ns edges. Double-width buffers, 2 um set
  devices and a clock driver of its own brought it to 6.52 ns.
* The sar bench's single calibration at -5 mV ignored the quantizer's gain error and a
  0.1 mV clock-kick offset, so residues of 0.1 mV read on the wrong side. It now calibrates at
  two points (+-5 mV). Its XSPICE bit registers were clocked by ready AND the bit pointer,
  which glitched once the pointer moved; JK flip-flops clocked by ready replace them.
* At ss_cold a PMOS-only pull-down left the input switch's bootstrap PMOS gate at 0.56 V, so
  the switch never turned on; an NMOS to the grounded bottom plate pulls it down. With the
  body on the bottom plate and the gate pull-down to ground, the boosted gate (1.6 V) sat
  across the cascode at turn-off, so the pull-down now ends on the bottom plate. A 2 um
  bottom-plate pull-up let the body lag the input (a 0.4 ns tracking tail at tt); it is 6 um.
* A 5.5 um CDAC bootstrap capacitor left the top-plate switches off at ss_cold, which only
  the adder bench showed, because the sar bench starts its top plates at the sample. It is
  7.5 um.
* Decks with floating top plates or bootstrap nodes failed their operating point or landed
  in the adder's state of no current, depending on the starting phase; the adder and soa
  benches give every node 1 Tohm (rshunt).

Shared OTA at 1.08 V
--------------------

* At 1.08 V and 105 C a PMOS needs about 0.137 V of VDSAT, and only 0.405 V is left above
  the highest output, so two saturated PMOS (source and cascode) do not fit. Each side now has
  one long PMOS load (140/2 um, 100 uA).
* The CMFB replica's output sits at its own sink gate, which left 6.6 mV across its cascode
  and put the output 12 to 27 mV off. The replica has no cascode now, and every replica device
  equals its copy at 1/16.
* A 4 um bias diode against 7.5 um sink fingers gave a 13 % mirror error that moved with the
  corner; every mirror is now drawn in 4 um fingers.
* The cascode regulation loops had -4.5 degrees of margin at tt; 0.15 pF on each gate line
  gives 75 to 78 degrees.
* With 150 um inputs and 70 uA loads, integrator 1's phase margin was 52.6 degrees at
  ss_cold; 100 um inputs and 100 uA loads give 62 degrees.
* The ota_gain bench's own 4/8 um switches gave a 3.6 ns time constant on Cs1 and read the
  OTA 7 dB low at ss_cold (8/32 um now), and its staircase began before the CM loop had
  settled (it starts at period 8 now).
* The vbp line (about 6 pF behind 20 kohm) left the OTA current 10 % low at 0.5 us after
  release; the filter is 5 kohm.

Adder at 1.08 V
---------------

* The adder's cascode regulation loop first read -121.7 degrees at ff_hot. The stability
  bench measured it in a copy of the amplifier closed by ideal sources with a common-mode loop
  of gain 10, which rang at about 90 MHz and notched the measurement. The booster lines are
  now brought out of the real cell (adder_ota) and the loop is broken inside the summing
  network, where it has 66 to 68 degrees at every corner. A common-mode current probe left on
  after its own measurement had also given a false 360 degrees, which the minimum hid.
* The PMOS cascodes had -91 mV of headroom at ss_hot, because two PMOS do not fit above the
  highest output at 1.08 V and 105 C; one long PMOS load per side takes the whole drop.
* The sinks had -48 mV at ff_hot, because the folding node sits one weak-inversion booster
  VGS (0.21 V) above ground. Wide, short sinks at lower current reach +35 mV, but that VGS
  spreads from 0.21 to 0.38 V over the corners, and ss_cold's NMOS cascode keeps 45 mV. Both
  stay short of the 50 mV of the plan.
* The output common-mode error is the replica error (1 to 4 mV) plus the reset switch's
  charge on cmc, multiplied by (Cc + Cg)/Cc, about 5. A tail replica cut the replica error and
  gave 1.0 mV at ss_cold, but that version settled to only 1.81 % there (limit 1.7 %), so it
  was left out; the error stays at 6 to 13 mV at tt, ss_cold and ff_hot.
* The adder drew over 0.5 mA, mostly because its 30-unit tail mirror ran 28 % high at
  ff_hot. A 24-unit tail gives 0.47 mA there, and ss_cold then settles to 1.68 % against its
  1.7 %.

Crossed corners
---------------

Each block's shortest bench runs once at the crossed corners of
``crossed/gopshare_crossed.toml`` (``make crossed BENCH=name``): ss at 1.32 V and -40 C
(ss_cold_hv), ff at 1.32 V and -40 C (ff_cold), ff at 1.08 V and 105 C (ff_hot_lv), ss
transistors with bcs passives at 1.08 V and -40 C (ss_cold_bcs) and ff transistors with wcs
passives at 1.32 V and 105 C (ff_hot_wcs). These runs are outside CI. The table is from one
``signoff sim crossed/gopshare_crossed.toml BENCH --corner C --samples 0`` run of every bench
at every crossing, on the circuits of commit 0b5edfe with the drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_hv
     - ff_cold
     - ff_hot_lv
     - ss_cold_bcs
     - ff_hot_wcs
   * - sar: sar_time_ns (limit 6.95)
     - 4.71
     - 3.14
     - 4.02
     - 6.72
     - 3.22
   * - sar: sar_code_ok
     - 1
     - 1
     - 1
     - 1
     - 1
   * - adder: adder_error_pct (limit 1.7)
     - 0.089
     - 0.061
     - 0.59
     - 0.92
     - 0.59
   * - adder: adder_ma (limit 0.5)
     - 0.42
     - 0.47
     - 0.44
     - 0.37
     - 0.47
   * - soa: soa_max_v (limit 1.6)
     - 1.58
     - 1.51
     - 1.32
     - 1.37
     - 1.54
   * - settle: int1_error_pct (limit 0.2)
     - 0.0081
     - 0.0046
     - 0.0035
     - 0.020
     - 0.0090
   * - settle: int2_error_pct (limit 0.2)
     - 0.071
     - 0.071
     - 0.046
     - 0.029
     - 0.033
   * - settle: dac_clear_mv (limit 5)
     - 2.09
     - 2.03
     - 2.49
     - 4.35
     - 1.89
   * - crosstalk: carry_ppm (limit 1000)
     - **1560**
     - **1618**
     - 216
     - **3036**
     - 404
   * - ota_gain: gain_db (limit 50)
     - 57.7
     - 57.5
     - 53.5
     - 53.2
     - 57.9
   * - stability: pm_int1 / pm_int2 (limit 60)
     - 78.7 / 75.1
     - 77.9 / 74.9
     - 75.5 / 72.0
     - 66.0 / 64.7
     - 77.0 / 72.5
   * - stability: pm_adder (limit 60)
     - 72.5
     - 70.4
     - 68.5
     - 70.8
     - 68.7
   * - stability: CM shared / adder (limit 45)
     - 85.9 / 70.7
     - 88.1 / 71.6
     - 94.1 / 72.2
     - 98.1 / 72.3
     - 89.0 / 69.5
   * - stability: pm_local_min (limit 45)
     - 65.4
     - 66.3
     - 68.3
     - 66.7
     - 67.3
   * - pd: pd_current_ua (limit 10)
     - 0.0052
     - 0.044
     - 5.27
     - 0.0054
     - 5.55
   * - wakeup, startup (limit 1 us)
     - **not met**
     - **not met**
     - **not met**
     - **not met**
     - **not met**

The table above is from the layout of commit 0b5edfe; the benches that see the core were run
again on the layout that followed (Second pass on the drawn core), where crosstalk, wakeup and
startup are met at the crossings but wakeup finds no operating point at ss_cold_hv.
On commit 0b5edfe every block worked at every crossing. Two rows missed there as they do at the locked corners,
for the same causes on the extracted core: crosstalk (the output switches' own coupling, see
Crosstalk on the extracted core) and wakeup and startup (the shared OTA's output common mode,
see Whole loop with the drawn core). The earlier crossing failures are mended: the adder at
ss_cold_bcs read 7.18 % before its plate switches were widened, and the bootstrapped lines
1.67 V at ss_cold_hv and 1.62 V at ff_hot_wcs before their lift devices were widened and their
capacitors resized. ss_cold_hv is kept as the row soa_cold_high_supply.

Shared OTA, second pass
-----------------------

* Integrator 2's phase margin was 59.6 degrees at ss_cold with 100 uA loads, because the
  folding node's pole sat too close to the unity-gain frequency. 115 uA loads and 0.4 um
  cascodes give 62.8 degrees.
* Widening only the OTA's loads left the bias generator's replica at the old ratio, which put
  the output common mode 12 mV high at ff_hot. The replica's devices are resized with the
  loads and the CMFB sinks (4.05 mV after), and a comment beside them says so.
* The cmc-side switches of the SC CMFB leave a net charge on that floating island every
  phase, which shifted the stored voltage by q/C of a bank: the output common mode sat
  16.5 mV high at tt, and the wake-up never entered its 10 mV band. Halving those switches
  gave 11 mV, doubling the banks about 8 mV, and both together 5 to 6 mV.
* The larger banks load the outputs: integrator 1's settling at ss_cold went from about
  0.38 % to 0.44 % (limit 0.2 %), and integrator 2's from 0.11 % to 0.18 %. Dummy switches
  that cancel the charge without adding load were not tried.

Integrator 1 settling at ss_cold
--------------------------------

The row settle_int1 holds 0.2 % at every corner. The attempts so far, each at ss_cold on the
schematic with the settle bench:

1. First cut: 0.44 %, with a 1.8 ns tail that followed the input-plate switch (a PMOS alone),
   the cascode regulation node and the output common mode.
2. Full-swing DAC plate gates and bootstrapped input-plate switches, on the first cut's OTA
   and CMFB: 0.144 %.
3. The same network with the revised OTA (long PMOS loads, 100 um inputs) and CMFB: 0.38 %,
   and 0.44 % once the CMFB banks were doubled against their charge injection.

The revised OTA and CMFB traded integrator 1's settling at ss_cold for headroom, phase margin
and common-mode accuracy. The CMFB banks and the drawn core brought it back under the limit
(CMFB banks and the settling tail, Second pass on the drawn core, Integrator 1 at the ends of
its range).

Transistor overload case
------------------------

``make overload`` runs the loop bench with 1.5 times full scale (a 0.75 V differential level)
for the 8 held and 20 running periods, then the -3 dBFS tone. It was run once at tt, on the
schematic before the second pass on the adder and the shared OTA (500 MOSFETs), and not at
ss_cold in this revision. During the held periods the quantizer read 15 and x1 stayed at one
period's step (0.24 to 0.30 V). After release x1 ran to 1.15 V; the detector reset both
integrators in running periods 7, 15 and 23 (OVL high in each). The input returned to the
tone at running period 20, the third reset followed 3 periods later, and from 12 periods after
the input's return the codes left the end values and x1 stayed within two steps (133 mV).
On the ideal model the logic bench's criterion is 10 periods; the transistor figure is
recorded here and is not a row.

Both corners were run again on commit 100df06, with the revised blocks and the drawn core
(``LOOP_CASE=overload signoff sim signoff/gopshare.toml loop --corner C --samples 0``, the two
runs of ``make overload`` side by side). recovery_periods counts the periods from the input's
return until every later code is neither 0 nor 15 and |x1| stays within two steps (133 mV):

* tt: 21 periods, with 4 detector resets in all. During the overload x1 climbed to 1.15 V
  and fell back to about 0.25 V after periods 14 and 22 of the record; after the input's
  return at period 28 the codes stayed at 15 apart from a single 0 and a single 1, x1 fell
  from 0.86 V and then swung between -0.39 and +0.52 V, and the loop stayed in range from
  period 49.
* ss_cold: 8 periods, with 3 detector resets; the codes left the end values 5 periods after
  the input's return.

tt now takes longer than the 12 periods of the schematic run before the second pass, and
longer than the model's criterion of 10; the transistor figure is not a row, and it is listed
here as found, not mended.

Whole loop on the revised blocks
--------------------------------

The loop bench ran at every corner and in the three mismatch samples at tt in one clean-clone
run of ``.ci/run`` (commit bd064c3), with 528 MOSFETs:

* tt: ser_db 56.2 dB, 2.05 mW, no period cut short, no overload reset; 97.7 CPU-minutes,
  792,532 Newton iterations, 3.08 million MOSFET evaluations a period (row loop_evaluations,
  2.8 million). The mismatch samples read 56.7, 47.6 and 56.7 dB; sample 2 keeps x1 within
  107 mV and cuts no period short, and its low figure is not diagnosed yet.
* ss_hot: 32.4 dB with both integrators in range (x1 peak 128 mV), where integrator 1 settles
  to 0.48 % and integrator 2 to 0.21 %.
* ss_cold: the bench's operating point of the modulator failed (gmin and source stepping and
  the transient fallback), and at ff_hot ngspice stopped with a time step too small at
  2.96 us. Both name the isolated p-well diode of the input switch, whose switch and gate
  device now sit in the kit's isolbox so that gate, body and channel move together. Neither
  is mended yet.

The runs took 93 to 98 CPU-minutes, at the edge of the bench's 100-minute limit, because
eight jobs share the eight cores; minutes is 110 so that a percent of load does not void a
run, and the row loop_evaluations holds the cost itself. The whole CI run took 110 minutes.
At reltol 2e-4 the runs took 78 to 84 CPU-minutes (Second pass on the drawn core), and
minutes is back at 100.

Shared core layout
------------------

``layout/core.py`` draws the core (OTA, CMFB and the integrator switches) from the kit's
PCells, each made by KLayout in a run of its own, and reads every size from the schematic, so
that a resized device needs no edit of the script. PMOS sit in an upper row with their gates
toward a routing channel, NMOS in a lower row flipped about it, and the left half is the mirror
of the right. Every terminal rises on a Metal3 jumper to a Metal4 track of its net in the
channel, and the MIM capacitors lie over the channel, tied to their tracks by Metal5 and
TopMetal1 tabs. The input pair is split into two halves of each device in the order A B B A
with a dummy at each end, in an n-well of its own tied to the tail. Tap strips run along the
outer edges of both rows (latch-up distance). Fingers are the schematic's where they are at
most 10 um wide, else the fewest that keep them under 10 um: the cascodes went from 8 fingers
of 15 um to 12 of 10 um.

Magic extracts 384 fingers (and the input pair's four dummies) from the layout of commit
0b5edfe. ``gopshare/fingers.py`` merges the fingers that share gate, bulk, source-drain pair
and length into one device with ng set, drops the shorted dummies and keeps every capacitor,
which gives back the schematic's 62 MOSFETs (the CMFB's four half-size dummies included), so
the loop's device count does not change. Its netlist is the core's ``extracted`` key in both
configurations (``make extract``; ``layout/extract.toml`` holds Magic's own extraction apart
from that key, since ``signoff extract`` returns the project's netlist once the key is set).

Failures met on the way, each from ``signoff sim signoff/gopshare.toml settle --corner ss_hot``
on an intermediate layout of the working tree (none of them committed), with the CMFB of
before the second pass:

* The first drawing labelled every port at the left end of its track, so each n-side port
  track crossed the whole core. x1n carried 58 fF against 34 fF on x1p, integrator 2 settled
  to 0.51 % (0.21 % on the schematic) and dac_clear rose from 0.76 to 3.1 mV. Each port is now
  labelled on its own track, where its devices are.
* With that mended, integrator 2 still moved between 0.30 and 0.69 % as rows were reordered.
  The tracks of p and n nets had different neighbours: the folding node foldn carried 5.5 fF
  to ph_i2 and foldp 0.2 fF. A pair whose halves stay on their own sides now shares one track
  (p left of the axis, n right of it), the input and folding nodes, which cross the axis at the
  common centroid, get tracks of their own with empty tracks around them, and the CMFB bank
  switches that end on the shared bottom plates were split between the two sides. In the
  extraction of commit 0b5edfe the largest p-n difference of any coupling is 2.75 fF (cmc to
  an 5.30 fF, to ap 8.05 fF).
* The input nodes carried 75 fF while their reset switches sat at the ends of the lower row.
  They now sit next to the axis, which left 25 to 28 fF.

Wiring in the merged netlist of commit 0b5edfe (the one the CI run simulated): outp and
outn 104 fF each (15 fF was estimated on the schematic), the folding nodes 67 to 68 fF, the
tail 90 fF, cmc 110 fF and the input nodes 25 to 28 fF; 1.21 pF in all. About 34 fF of each output's load is the coupling
across the wide output switches to x1 and x2 (interleaved source and drain strips), which the
schematic's device model does not hold.

Input switch that stays on
--------------------------

At ss_hot the loop read 32.4 dB with both integrators in range, and mismatch sample 2 at tt
read 47.6 dB. Comparing the transistor record with the ideal loop period by period showed
the adder and quantizer in agreement and integrator 1's step falling short in proportion to
the input (-38 mV at 192 mV, -75 mV at 341 mV). The p-side input switch did not turn off
after tracking: with its gate boosted, mn8 holds mp4's gate on the bottom plate and mn5 holds
the bottom plate at the input, and the 1 um pull-down mn1 could not break that loop with the
input above VCM. The input plate stayed on the input through PH_I1 (gate 1.41 to 1.64 V
through the phase at ss_hot and ss_cold in a reduced deck of the drivers, both switches and
integrator 1). mn1 is now 4 um: the gate then falls by slot 3.4 at every corner, soa at
ff_hot drops to 1.56 V, and settling does not change.

Operating point of the loop at ss_cold
--------------------------------------

ngspice found no operating point for the loop bench at ss_cold and named the input switch's
isolated p-well diode. The diode is only where Newton stopped: without the isolation box the
complaint moved to ibias, and with each switch replaced by 100 ohm the point converged, so the
floating on-state nodes of the bootstrapped switches make the deck ill-conditioned. Whether it
converged also flipped with unrelated device sizes. The operating-point deck, which only seeds
the transient's initial values, now sets rshunt to 1e12 ohm, as the soa and adder benches
already do. The deep n-well of the isolation box is tied to the bottom plate, since tied to
VDDA its junction with the p-well stalled ngspice at -40 C.

Bootstrapped lines at the high supply
-------------------------------------

The integrators' lines are a fixed share of VDDA + VCM (0.75 at tt to 0.82 at ss_cold), so
integrator 1's line reached 1.67 V at ss_cold with 1.32 V. No clamp tied to VDDA separates the
two supplies. A smaller capacitor alone made integrator 1 settle worse (0.461 % at ss_cold),
because the line rose more slowly; most of the loss was the line's 1 ns rise, not its level,
since the 2 um lift NMOS could not hold the capacitor's bottom plate. Wider lift devices (mh5
8 um, mh6 10 um) and a capacitor of about the same size now give 1.58 V at the high supply
and a faster line. Widening the plate switches alone (20 to 26 um) had made the line slower.

CMFB banks and the settling tail
--------------------------------

Integrator 1 at ss_cold settled with a 1.8 ns tail. Three causes were found.

* The settle and crosstalk benches held the CMFB bank plates in their initial conditions,
  which pulled vbcm off its value (394 against 380 mV at ss_cold, about 0.45 against 0.27 V
  at ff_hot). cmc started off balance and the output common mode drifted through the phase.
  This was also the crosstalk failure at ff_hot, where x1 reached only -53 mV of its step. The
  bank plates are now left to the operating point.
* The output-side bank switches (1 um NMOS, 2 um PMOS) were about 30 kohm at ss_cold, so the
  bank shared its charge over the whole phase and the output common mode, and the OTA's gain
  with it, crept. They are now 2 um and 8 um; with an ideal CMFB the tail disappeared too.
* The 160 fF banks load each output in the differential half circuit. Back at 80 fF,
  integrator 1 at ss_hot went from 0.41 to 0.13 % before the switch change. The charge of the
  cmc-side switches, which the larger banks had diluted, is now cancelled by half-size dummy
  switches in antiphase.

Removing the cascode regulation capacitors changed ss_cold by under 0.01 %, so that node is
not the slow pole. Halving the core's output PMOS to 36 um gave 0.168 % but cut the phase
margin at ss_cold to 54.8 degrees, so the core's switches stayed as they were.

Adder at slow transistors and small passives
--------------------------------------------

At the crossing of ss and bcs passives the adder settled to 7.18 %. Its 2 um plate switches on
a 1.25 V line needed about 0.8 ns to bring Ca0's plate to VCM, and the line was up only 1 ns
into the 3.1 ns phase. Wider plate switches (6 and 4 um), a larger bootstrap capacitor and a
stronger lift device give 0.92 % there. A wider CDAC sampling device, tried first, made it
worse (1.79 %), since the top plates' held charge reaches the adder while it still moves.

Crosstalk on the extracted core
-------------------------------

On the extracted core the crosstalk bench reads 1382, 3209, 1443 and 469 ppm at tt, ss_cold,
ss_hot and ff_hot (row crosstalk, 1000 ppm), against 215, 117, 240 and 349 ppm on the schematic
(``signoff sim signoff/gopshare.toml crosstalk --corner C --samples 0`` on commit a443c45).
With the extracted capacitances between each output and the far side of its output switches
removed from the netlist (outp to x2p 19.7 fF and to x1p 14.1 fF, the same on the n side),
ss_cold reads 101 ppm, and with the OTA input nodes' capacitances removed instead it still
reads 3193 ppm. The coupling is the switches' own: their source and drain strips interleave
along the whole width, about 0.135 fF per um of switch width, and it carries integrator 1's
output step onto x2 while integrator 2 holds. The schematic's device model has no such
capacitance. Two ways out are open: a neutralizing capacitor from each output to the opposite
side's x node, which the layout must reach across the axis, or a cross-coupled dummy switch
of the same structure, which tracks the coupling over process but adds devices to the loop.
The first is built; see Second pass on the drawn core.

Whole loop with the drawn core
------------------------------

One clean-clone run of ``.ci/run`` on commit 0b5edfe ran the loop bench with the merged
extraction of the core in place of its schematic (532 MOSFETs; the core's netlist holds
477 capacitors):

* ser_db 59.0 / 56.4 / 57.4 / 58.4 dB at tt / ss_cold / ss_hot / ff_hot, and 60.1, 58.2 and
  59.2 dB in the three mismatch samples at tt, with no period cut short. The input switch's
  turn-off (see Input switch that stays on) took ss_hot from 32.4 to 57.4 dB and sample 2
  from 47.6 to 58.2 dB, and the conditioned operating point let the bench run at ss_cold.
* 5,587 CPU-seconds at tt (796,574 Newton iterations, 226,475 time points), 89 to 96
  CPU-minutes a run at all seven; 2.98 to 3.23 million MOSFET evaluations a period against
  the row's 2.8 million (3.08 million at tt on the schematic core in the run before). A
  16-period run at tt on the extracted core, before the second pass on the other blocks, read
  3.20 million and 6,058 iterations a period, against 5,827 in that earlier run.
* Power 2.10 mW at tt.

The same run found the output common mode of the shared OTA 28 to 70 mV above VCM at the end
of the wake-up and start-up benches, at every corner, where the schematic had left 2 to 8 mV.
In the ota_gain bench at tt the extracted core shows 70 mV of common-mode offset. Taking out
the capacitances of cmc alone changed nothing (72 mV), and turning the CMFB banks round so
that their Metal5 plates sit on the output side gave 64 mV. Taking out every capacitance of
the bank nodes (ap, an, bp, bn, cam, cbm, refc) gave 10 mV. The largest of them is 22.7 fF
between bank B's bottom-plate track (cbm) and the ph_i2b track beside it, so every phase edge
kicks the floating plate, and bank A's plate sees only 4.2 fF from ph_i1. The repair is in
Second pass on the drawn core.

Second pass on the drawn core
-----------------------------

Figures here are from ``signoff sim signoff/gopshare.toml BENCH --corner C`` in the working
tree, one bench at one corner, on the layout, extraction and decks of the commit that adds
this section unless an intermediate layout is named. None of them is from a CI run.

**CMFB bank plates beside phase lines.** Three layout changes, each measured with ota_gain at
tt (ota_cm_mv, the largest output common-mode offset at the ends of both phases):

* VCM, a driven quiet net, now takes the track between bank B's bottom plate (cbm) and the
  phase lines: cbm to ph_i2b went from 22.7 to 3.1 fF, and ota_cm_mv from 70 to 19 mV.
* The remaining 2.8 fF more from ph_i1 than from ph_i1b onto bank A's plate (cam) did not come
  from the tracks. The upper row's jumpers sit 0.6 um off the lower row's, and the gate jumper
  of the PMOS precharge switch xra2p (gate ph_i1) ran 29 um beside cam's jumper from the bank
  switches below it; xrb2p's (ph_i2) did the same beside cbm's, and on the left side both beside
  cmc's. The PMOS precharge switches now sit beyond the OTA's tail source in the upper row, so
  the switches below them have the tail source's short jumpers to vdda, vbp and the tail as
  neighbours. The phase and power-down lines also moved to the lowest tracks, which shortens
  the gate jumpers of the lower row. cam now sees 0.65 fF from ph_i1 and 0.73 fF from ph_i1b,
  and ota_cm_mv is 4.7 mV (8.1 mV on the schematic), before the neutralizing capacitors
  below; with them the CI run read 5.2 mV.
* The phase lines at the lowest tracks are not what mended the offset: with the tracks in
  their former order and the rows changed, ota_cm_mv reads 13 mV. They stay low because that
  order gave the smaller offset.

**Crosstalk: neutralizing capacitors.** x1p, x1n, x2p and x2n now have tracks of their own
beside the outputs' track (one or two tracks away, as far as a capacitor's tab reaches; a tab
now runs along the plate's margin to a track just beyond it), and four MIM capacitors tie
each output to the other side's integrator outputs: outp to x1n and x2n, outn to x1p and x2p.
Their sizes (2.9 um and 3.34 um square, 13.1 and 17.3 fF) make the opposite-side coupling
equal to the same-side coupling in the extraction: outp to x1p 18.5 fF against 5.4 + 13.1 fF
to x1n, outp to x2p 19.0 fF against 1.7 + 17.3 fF to x2n. The same-side couplings grew from
14.3 and 19.5 fF because the integrator outputs' tracks now run beside the outputs'.
Crosstalk reads 70, 398, 168 and 228 ppm at tt, ss_cold, ss_hot and ff_hot (1382, 3209, 1443
and 469 before). The capacitors follow the MIM's +-10 % across the passives corners while the
wiring does not, so a tenth of the coupling can return at bcs and wcs. The neutralization adds
to the common mode, which the CMFB holds. On the schematic alone, which has no wiring, the
capacitors couple the other way. The core grew from 20,604 to 21,872 um²
(``signoff run signoff/core.toml``: DRC, LVS, pex and the layout fault pass).

**Wake-up and start-up benches with an open loop.** With the common-mode offset mended, both
benches still saw the output common mode 28 to 37 mV off at the end of PH_I2 once the
8-period hold ended. Their integrators ran as an open chain: the extracted core's small
differential offset (x1 moved about 1.7 mV a period) grew through two integrators until x2
sat at -1.13 V differential, where the OTA's outputs leave their range and the common mode
with them. The startup figure of 1.078 us at tt was the last sample of the record, not a
settled value. On the schematic the chain is exactly symmetric and nothing moved. The
modulator's quantizer never lets the integrators run away, so both benches now close the
loop with an ideal one-bit decision on 2 x1 + x2 (the adder's weights) at the end of PH_I2,
driving 0.1 V onto the DAC capacitors' plates until the next PH_TRK. The decision is held off
in the operating point: with it on, the pseudo-transient start failed at ss_cold. x1 and x2
then stay within about 170 mV at tt, and wakeup reads 0.503 / 0.529 us at tt / ss_hot, startup
0.503 / 0.528 / 0.529 us at tt / ss_cold / ss_hot, with the output common mode within 3 mV.

The clean-clone CI run on commit 100df06 read the same at the locked corners: wakeup 0.503 /
0.578 / 0.529 / 0.528 us and startup 0.503 / 0.528 / 0.529 / 0.528 us at tt / ss_cold / ss_hot
/ ff_hot, crosstalk 70 / 398 / 168 / 228 ppm, and ota_cm_mv 5.2 / 7.6 / 9.1 / 12.9 mV. The
review's finding L8 asks for the output common mode within 5 mV of VCM in steady state. The
DC operating point meets it (ota_cm_dc_mv 0.6 to 4.1 mV, make headroom below), and so does
the wake-up bench's end value at tt (within 3 mV); the switched steady state of the ota_gain
bench does not at ss_cold, ss_hot and ff_hot, and it stands in signoff/pending under
cm_switched.

**Settling margin at ss_cold.** The same layout moves integrator 1's settling error at
ss_cold from 0.014 % (CI run on commit 0b5edfe) to 0.130 %, under the specification's 0.2 %
but over the 0.1 % of the stretch row settle_margin_int1 (ss_hot 0.080 %, ff_hot 0.012 %,
tt 0.018 %). The difference between the short and the long run is a 3 ns tail that follows
the output common mode: it starts about 25 mV low when bank A connects at the start of PH_I1
and recovers through the phase, and at ss_cold the OTA's gain depends on it. The tail is not
from the neutralizing capacitors (0.121 % with them shrunk to 0.5 um in schematic and
extraction alike). Over the layouts tried it moved with the common-mode dip: 0.014 % with the
common mode ending 10 mV high (commit 1aa9efb), 0.288 % with the phase lines low and the rows
as before (38 mV low), 0.073 % with the rows changed and the tracks as before (5 mV low, but
ota_cm_mv 13 mV), 0.130 % as committed (11 mV low). The layout with the smallest steady-state
offset was kept, since the wake-up row needs it; the stretch row at ss_cold is missed.

**Crossed corners on this layout.** The benches that see the core were run again at the
crossings (``signoff sim crossed/gopshare_crossed.toml BENCH --corner C --samples 0``, outside
CI); the other benches of the table under Crossed corners do not include the core.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_hv
     - ff_cold
     - ff_hot_lv
     - ss_cold_bcs
     - ff_hot_wcs
   * - crosstalk: carry_ppm (limit 1000)
     - 152
     - 1.8
     - 284
     - 905
     - 409
   * - wakeup: wakeup_us (limit 1)
     - **no operating point**
     - 0.478
     - 0.529
     - 0.553
     - 0.528
   * - startup: startup_us (limit 1)
     - 0.478
     - 0.478
     - 0.529
     - 0.553
     - 0.528
   * - ota_gain: gain_db (limit 50) / ota_cm_mv
     - 58.1 / 3.3
     - 58.0 / 3.9
     - 54.3 / 6.7
     - 53.9 / 9.5
     - 58.2 / 10.4
   * - settle: int1 / int2 error_pct (limit 0.2)
     - 0.017 / 0.029
     - 0.0055 / 0.0056
     - 0.015 / 0.010
     - 0.077 / 0.0086
     - 0.021 / 0.0082
   * - settle: dac_clear_mv (limit 5)
     - 0.87
     - 0.94
     - 1.67
     - 3.21
     - 0.78
   * - stability: pm_int1 / pm_int2 (limit 60)
     - 79.4 / 76.4
     - 78.8 / 76.2
     - 76.4 / 73.4
     - 66.6 / 66.0
     - 77.9 / 74.0
   * - stability: pm_adder / CM shared / CM adder / local
     - 72.5 / 86.4 / 70.7 / 65.4
     - 70.4 / 88.8 / 71.6 / 66.3
     - 68.5 / 94.8 / 72.2 / 68.3
     - 70.8 / 98.1 / 72.3 / 66.7
     - 68.7 / 89.5 / 69.5 / 67.3

Crosstalk at ss_cold_bcs (905 ppm) is the neutralizing capacitors' 10 % shortfall at bcs
passives against wiring that does not follow them. The wake-up bench finds no operating point
at ss_cold_hv: gmin and source stepping fail as they do on every corner of this deck, and the
pseudo-transient start then fails too. The deck with the DAC capacitors tied to vcm started
there in the crossed table of commit 0b5edfe; with the one-bit decision added it does not,
with the core of commit 1aa9efb or of this one. On this core neither 1 Tohm on every node, a
.nodeset of the decision's nodes nor taking the decision's timing from the logic lines
instead of the drivers' outputs made it start. The
start-up bench, which ramps the supplies from zero, runs there (0.478 us). This is a failure of
the bench at one crossing, not a measured miss, and it is not mended.

**Loop cost on the drawn core.** The row loop_evaluations (2.8 million MOSFET evaluations a
period) was missed at every corner in the CI run on commit 0b5edfe (2.98 to 3.23 million).
Two 16-period runs of the loop bench at tt on this layout (``LOOP_RUNNING=8 signoff sim
signoff/gopshare.toml loop --corner tt --samples 0``, whose record is too short for ser_db, so
the bench stops after printing its cost) read 3.17 million with reltol 1e-4 (95,286 Newton
iterations, 20,440 accepted and 6,574 rejected time points, 636 CPU-seconds) and 2.55 million
with reltol 2e-4 (76,690 iterations, 16,800 and 4,565 time points, 531 CPU-seconds). The loop
deck now uses 2e-4, still five times tighter than ngspice's default. The clean-clone CI run
on commit 100df06 (22:17 to 23:55) then read 2.51 / 2.60 / 2.40 / 2.45 million at tt /
ss_cold / ss_hot / ff_hot and 2.49 to 2.52 million in the mismatch samples, 78 to 84
CPU-minutes a run, with ser_db 60.5 / 57.4 / 58.2 / 59.2 dB and 58.9 / 60.3 / 58.7 dB in the
samples, no period cut short and 2.10 mW at tt. Those runs also carry the new layout, so
they do not by themselves separate the tolerance from the circuit. A full-length run at 1e-4
at tt, started beside the CI run at the lowest priority, timed out at 48 periods and gave no
figure. Two 16-period runs of commit 100df06 at tt with LOOP_DIAG=1 (raw files kept), one at
each tolerance, compared at the start of every period: the same code in all 18 samples, x1
within 0.08 mV and x2 within 0.23 mV of each other, against a quantizer step of 66.7 mV.

**Operating-point headroom.** ``make headroom`` had failed since the core's extraction became
its netlist, because the deck probes the devices by their schematic names, which the merged
extraction does not keep. It now runs on a copy of the configuration without the core's
layout; the extraction adds capacitors only, so the operating point is the same. The smallest
VDS - VDSAT of any saturated device over the +-0.15 V swing (review finding L6, plan: at least
50 mV), from ``make headroom`` on the commit that makes it run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - shared OTA: headroom_min_mv
     - 92.2
     - 52.0
     - 65.7
     - 52.7
   * - adder OTA: adder_headroom_min_mv
     - 100.3
     - **45.1**
     - 83.2
     - **34.5**
   * - shared OTA: ota_cm_dc_mv (DC, replica error)
     - 0.60
     - 1.87
     - 2.26
     - 4.09
   * - shared OTA: dc_gain_db
     - 56.7
     - 54.2
     - 54.4
     - 58.3

The adder's sinks (ff_hot) and NMOS cascode (ss_cold) stay short of the plan's 50 mV, as found
in Adder at 1.08 V; its settling and gain rows are met at every corner, and the shortfall
stands in signoff/pending under adder_headroom.

Integrator state at the end of a phase
--------------------------------------

Each integrator's stored state moved when its phase ended. The hold bench fits each
integrator's pole from one settled state to the next over twelve periods, and on commit
7888dee it read 1.011 / 0.976 / 1.002 / 1.041 for integrator 1 and 1.047 / 1.097 / 1.048 /
1.052 for integrator 2 at tt / ss_cold / ss_hot / ff_hot (``signoff sim
signoff/gopshare.toml hold --corner C``). The noise transfer function's zeros sit at these
poles, and the row allows 1 %, the leakage that the specification's 50 dB of OTA gain already
gives.

The integrating capacitor's inner plate was the summing node, which is clamped to vcmi for
the sampling capacitor's bottom-plate sampling while the x node floats. Every charge that
reached x after the phase then stayed on Ci, and the output transmission gate leaves a charge
that depends on x. A run at tt with the nodes saved showed, for an integrator 2 state of
-149 mV, 0.7 mV on the NMOS edge (the PMOS still joined x to the OTA's large output node),
8.7 mV on the PMOS edge, 0.9 mV as the pin switch opened and 7.9 mV more when s2 was clamped,
as the charge spread over Ci2 and x2's own load.

Two cancellations were tried first, on copies of the extracted netlist with the devices added,
read at tt with the first version of the bench (held state over settled state, 1.014 and
1.091 without them):

* Half-size dummies on x, an NMOS on ph_ib and a PMOS on ph_i, at a quarter, half and three
  quarters of the switches' widths: integrator 1 1.011 / 1.008 / 1.005, integrator 2 1.105 /
  1.103 / 1.097. The PMOS dummy turns on before the main PMOS turns off, so most of its
  charge is likely drawn through the main device from the OTA's side.
* An NMOS dummy alone on ph_ib, at the same fractions of the PMOS's width: integrator 1
  0.983 / 0.963 / 0.950, integrator 2 1.097 / 1.110 / 1.121. It moved integrator 1 by 1.5
  to 3 % for each quarter and integrator 2 the wrong way, so no size served both.

The fix removes the path instead. Each Ci now has a plate of its own, joined to the summing
node by an NMOS switch only in its own phase. That plate floats between phases, so charge on
x no longer changes Ci's charge, and the clamp of the summing node no longer reaches it. With
the plate switch on the same edge as the core's switches, integrator 1 read 1.009 and
integrator 2 0.999 at tt. On one falling line integrator 1's NMOS output switch, whose
channel sits near 0.6 V, turns off before the plate switch at 0.3 V, so the core now takes
the delayed copy of ph_i1 (from a driver with 4/8 um stages in both pairs) and integrator
1's plate is cut off first. Because ph_trk rises on the clock edge on which ph_i1 falls,
s1's clamp is a series pair that also waits for ph_i1b. The integrator resets clamp the new
plates to vcmi. In the clean-clone CI run on commit eed3164 the bench read 0.994 / 0.996 /
0.996 / 0.996 for integrator 1 and 0.996 / 0.994 / 0.994 / 0.999 for integrator 2 at tt /
ss_cold / ss_hot / ff_hot. What is left below 1 is close to the 0.3 to 0.4 % that the OTA's
finite gain gives by estimate. Without the summing-node dummies below, the largest residual
of the fits was 1.6 mV against up to 3.1 mV before.

The new plate also keeps its common-mode charge from one phase to the next, where the clamp
of the summing node used to reset it every period. The plate switch and the core's input
switch draw their channels' charge from the summing node as they close, and the plate kept
its share, so at ss_cold the OTA's input common mode sat at 287 mV in ph_i1 and 299 mV in
ph_i2 against 263 and 274 mV before (vcmi 265 mV), and the output common mode ended ph_i2 10
to 12 mV low. The start-up bench then read 1.078 us there (the end of its record), and
wake-up 1.029 us with its decision still on the x1 node (below). Dummies on the plate, gated
with the complement, changed nothing, since both of their edges land on the plate, and
half-size plate switches took only 8 mV off. A dummy on the summing node that turns off as
the switches close gives the charge back, and what it takes when it turns on again is
cleared by the clamp. With 23 um on s1 and 14 um on s2 the input common mode read 264 and
250 mV at ss_cold. The output common mode, though, has little of its 10 mV band to spare at
either end: with 10 um on s2 start-up read 1.078 us at ff_hot, the output common mode
reaching 611 mV at the ends of the phases. 23 um and 5 um are the committed sizes, and the
figures with them follow below. The spread of the output common mode over the corners is the
one that signoff/pending lists under cm_switched (start-up on the circuit before went down
to 592.1 mV at ss_cold), and these dummies do not narrow it.

The wake-up and start-up benches close their loop with a one-bit decision on 2 x1 + x2,
which read the x1 node. That node now floats after integrator 1's phase and moves with the
opening switches' charge, so the decision now reads the adder's own output at the end of
PH_ADD, where the adder's Ca1 holds x1 from before the switches open. The decision and the
plates it drives stay ideal sources, as before. With it, wake-up read 0.505 / 0.579 / 0.554
/ 0.717 us and start-up 0.504 / 0.578 / 0.528 / 0.716 us at tt / ss_cold / ss_hot / ff_hot
(``signoff sim`` at each corner on commit 70fae0c), and the output common mode at the ends
of the phases stayed between 595.5 and 609.8 mV, 0.2 mV inside the band at ff_hot.

The held state can no longer be read as x minus the summing node, since the summing node is
clamped while Ci's plate floats, so the bench fits the pole from settled state to settled
state, with the sampled input (integrator 1) or Cs2's sample of x1 (integrator 2) as the
second term. On the old circuit at tt, in the run of the first version, that fit read 1.012
against the held reading's 1.014 for integrator 1 and 1.074 against 1.091 for integrator 2.
Integrator 2's steps were not proportional to the state (residuals up to 5 mV), so its
figure also moved with the states that a run visits (1.047 in the bench as committed).

The crosstalk bench subtracted x2 at the start of integrator 2's phase, which now floats with
its neighbours while Ci2's charge stays. It reads x2 at the end of the phase instead, from
the same zero state in both cases, which also counts any charge coupled onto the held state.

The CI run on commit eed3164 read crosstalk 39 / 65 / 15 / 106 ppm and integrator 2 settling
0.0096 / 0.014 / 0.0039 / 0.015 % at tt / ss_cold / ss_hot / ff_hot, and the loop bench
ser_db 58.9 / 54.5 / 60.4 / 61.0 dB against 60.5 / 57.4 / 58.2 / 59.2 dB in the run on
commit 100df06. On 128 periods that figure follows the codes more than the circuit:
working-tree runs of the loop at tt and ss_cold before the summing-node dummies were added
read 60.5 and 57.2 dB (``signoff sim signoff/gopshare.toml loop --corner C --samples 0``).
SNDR itself comes from the model, which is not built yet.

Output common mode of the whole macro
-------------------------------------

The wake-up and start-up benches of the whole macro (``benches/wakeup_macro.py``: the
modulator with the extracted core, its own quantizer and DAC, the logic in d_cosim, a -3 dBFS
1 MHz input, the shared OTA's output common mode read just before the end of each PH_I1 and
PH_I2 against the VCM pin) found it 8.0 to 8.3 mV above the pin at the end of PH_I1 and 6.6 to
7.2 mV at the end of PH_I2 at ff_hot, 9.2 mV at most from 0.65 us after release: 0.8 mV inside
the wake-up row's 10 mV (``signoff sim`` on commit d2aa504, wake-up 0.579 us). The schematic
core read 12.6 mV and never entered the band. At the other corners it read +2.8 / +2.4 mV at
tt, -1.1 / -2.9 mV at ss_hot (wake-up) and -1.1 / -2.0 mV at ss_cold (start-up).

At ff_hot the CMFB's control node cmc sat only 2.1 mV above vbcm, so about 6 mV came from the
switched CMFB itself: its sense capacitors held 331 mV where the banks are precharged to
vcm - vbcm, 325 mV, so each bank carried charge off the cmc island every period and something
put it back. The attempts, each one run of the whole-macro wake-up at ff_hot:

* Summing-node dummies: they only share the offset between the phases. Integrator 1's at
  12 um instead of 23 um read 6.0 / 8.2 mV (PH_I1 / PH_I2), integrator 2's removed 11.6 /
  1.8 mV and at 14 um 3.6 / 13.5 mV.
* The dummies on cmc at 0.35 and 0.5 um instead of 0.25 um: no change. A device with both
  ends on cmc gives back within a period what it takes.
* cmc's power-down pull-down with four times its leakage: +0.3 to +0.6 mV, so its leakage is
  not it.
  The cmc-side bank switches at 0.3 um instead of 0.5 um: -0.3 mV.
* The delayed complement of phase 1 (ph_i1db) three stages after ph_i1d instead of one:
  +1.5 mV. Both lines come from the phase-1 driver, and db was the inverse of d, a stage
  later. So at the start of PH_I1 bank A's control-side switch (on d) closed while its
  precharge switch (on db) was still closed: that switch and the dummy beside it drew their
  channel charge from the vbcm line, and at the end of the phase they left it on the island.

The fix takes db from the early line e, beside eb, so that it switches a stage before d and
the bank leaves its precharge before it joins cmc and the outputs. Alone it read -0.8 to -1.2
mV at the end of PH_I1 and -3.5 to -4.1 mV at the end of PH_I2 at ff_hot, but -4.4 to -5.0
and -7.0 to -7.8 mV at ss_hot, -2.5 to -3.1 and -3.6 to -4.3 mV at tt and -3.2 to -3.8 and
-4.4 to -5.2 mV at ss_cold (start-up): the whole spread now lay below VCM, as the ota_gain
bench's had (5.2 / 7.6 / 9.1 / 12.9 mV below at tt / ss_cold / ss_hot / ff_hot). Phase 2's line
has the same order (ph_i2b a stage after ph_i2); with its complement also first, from a driver
two stages longer, ff_hot read -5.6 to -5.9 and -7.9 to -8.2 mV, so phase 2 keeps its driver.
A NOR of e and d for db, which falls with e and rises after d, settled integrator 1 no better
than the inverter from e (0.108 % against 0.107 % at ss_hot) and was not kept.

The switched CMFB thus ends its phases below vcm + (cmc - vbcm) at every corner, and the
replica's CMFB sink xmrbc is made 5 % wider than a sixteenth of the OTA's (5.25 um): vbcm falls
and the output common mode rises by 4 to 7 mV at every corner. With both changes the whole
macro ends its phases at +1.5 to +2.3 mV at tt, -1.2 to +0.3 mV at ss_hot, +4.7 to +5.4 mV at
ff_hot (wake-up) and 0 to +1.9 mV at ss_cold (start-up), 5.9 mV at most from 0.65 us after
release (the start-up at ff_hot). Wake-up reads 0.505 / 0.617 / 0.567 / 0.530 us and start-up
0.505 / 0.592 / 0.542 / 0.530 us at tt / ss_cold / ss_hot / ff_hot (``signoff sim`` at each
corner on the commit of the change; the ss_cold wake-up on the commit after the loop's
operating-point change, where ngspice reached the power-down operating point by its transient
start, having found none on the circuit before). The ota_gain bench has no drivers, so only the
replica moves it: 3.9 / 3.8 / 3.7 / 6.8 mV at the four corners, under the 5 mV of review L8
except at ff_hot. The DC operating point, where nothing switches, moves the same way:
ota_cm_dc_mv of make headroom reads 4.5 / 1.2 / 2.0 / 8.9 mV against 0.6 / 1.9 / 2.3 / 4.1 mV
before, and the shared OTA's smallest VDS - VDSAT 96.1 / 55.1 / 70.1 / 52.7 mV against 92.2 /
52.0 / 65.7 / 52.7 mV.

What the change costs: integrator 1's settling error at ss_hot went from 0.098 % to 0.107 %
(the stretch row settle_margin_int1, 0.1 %, now missed there as well), while ss_cold went from
0.127 % to 0.105 %; the inverter of 2/4 um for db read 0.1005 % at ss_hot. The crosstalk row
reads 80 / 52 / 185 / 150 ppm against 39 / 65 / 15 / 106 ppm, under its 1000 ppm, and
integrator 2 settles to 0.022 / 0.0045 / 0.0039 / 0.016 %. The state gains (0.994 to 0.999),
phase margins, SAR window, adder, soa and power-down rows read within a degree or a few
thousandths of their figures before (``signoff sim`` of each bench at each corner, and the
clean-clone CI run on commit 7214ffe). In that run the loop read ser_db 61.1 / 58.1 / 61.0 /
58.7 dB, and 58.6 / 60.6 / 58.6 dB in the mismatch samples, with 2.11 mW at tt. make overload
at tt recovers in 10 periods on the circuits before and after the change. At the fast crossings
of the specification's ranges the whole-macro wake-up reads 0.480 us at ff_cold (ff, 1.32 V,
-40 C; 3.0 mV at most) and 0.530 us at ff_hot_lv (ff, 1.08 V, 105 C; 3.8 mV) (``signoff sim
crossed/gopshare_crossed.toml wakeup_macro``, outside CI).

Two operating points that seed transients then failed at ss_cold: the block-level wake-up
deck's pseudo-transient start ("timestep too small" at vdda), which rshunt at 1e12 ohm, as in
the hold deck, restored, and the loop bench's (a bootstrap's isolation diode in the same
start), which converges by gmin stepping with 1000 iterations in place of 100. With that
limit the loop's operating point at tt, ss_hot, ff_hot and the three mismatch samples is the
same as with 100 to the last digit, so those loop runs are unchanged.

Integrator 1 at the ends of its range
-------------------------------------

The settle bench stepped integrator 1 only between the extremes of normal operation (+-66.7 mV,
a 133 mV step), and read 0.105 % at ss_cold. A run of the whole macro that stepped x1 from its
reset state by 182 mV read 0.200 %. The error grows with the level that x1 reaches, not with
the step: at ss_cold on the extracted core (runs of the settle circuit with 20 ps time steps)
it was 0.12 mV at -66 mV, 0.38 mV at -132 mV and 0.56 mV at -181 mV, whether the step started
at 0 or at +40 mV, and fell again to 0.33 mV at -259 mV. In percent of the step, the steps of
182 mV from the reset state read 0.28 to 0.34 % (the DAC code making the step with the input
making the rest, or the input taking more of it) and those of 261 mV 0.12 %. The bench now
runs these four steps from the reset state beside the two of normal operation. The gap between
its 0.28 to 0.34 % and the whole macro's 0.200 % was not traced; the whole-macro run was not
repeated here.

The error decayed with a 2.5 ns time constant, against 1.8 ns for the steps of normal
operation. An output 90 mV below VCM sits near 0.51 V, where at ss_cold neither half of a
transmission gate conducts well (switch table: NMOS about 45 kohm um, PMOS over 1 Mohm um).
Two switches that x1 drives within PH_I1 were that slow:

* Integrator 2's tracking gate, which charges Cs2 (0.2 pF) to x1, had a 4 um NMOS. Cs2 drew its
  charge with a 2 ns time constant through the whole phase, so the OTA was still supplying it
  at the end. Cs2 itself still missed x1 by 1.8 mV there (schematic core).
* Bank A's output-side switch in the CMFB had a 2 um NMOS. The bank on the low output still
  lagged it by 4 mV at the end of the phase (extracted core, with the tracking NMOS already at
  16 um).

Attempts, each on integrator 1's 182 mV step at ss_cold with the schematic core unless
stated (0.193 % before):

1. Cascode regulation capacitors halved (75 fF): 0.199 %; doubled: 0.181 %.
2. Core output transmission gates 1.5 times wider: 0.240 %.
3. IBIAS 10 % higher: 0.167 %.
4. Phase 1's delayed complement back after its true line, as before the common-mode repair:
   0.156 %. On the extracted core the two steps that this repair and the replica's wider sink
   brought read 0.255 % without both, 0.266 % with the replica alone and 0.295 % with the
   driver alone, against 0.310 % with both. The repair thus cost about 0.05 points on these
   steps, while the steps of normal operation went from 0.127 % to 0.105 %.
5. Bank output-side NMOS at 8 um: 0.136 %, but 0.076 % against 0.046 % on the step of normal
   operation; at 4 um 0.142 %.
6. Integrator 2's tracking NMOS at 8, 12 and 20 um: 0.101, 0.064 and 0.045 %. On the extracted
   core 12, 16, 20 and 24 um read 0.179, 0.172, 0.160 and 0.158 % at worst, where the bank's
   lag was left.
7. Tracking NMOS at 16 um with the bank's output-side NMOS at 4 um: 0.036 % at worst on the
   schematic and 0.050 % on the extracted core.

The last is kept. The wider bank switches are in the drawn core, which was laid out and
extracted again at the same area (21,872 um2). The tracking gate samples x1 with its bottom
plate (s2 opens on the early edge), so its channel charge does not reach Cs2. Phase 1's
driver keeps its order, since the wake-up rows rest on it.

The bench now integrates with at most 20 ps a time step. With 200 ps the reading of one step
moved by up to 0.02 points (0.061 against 0.040 % at ss_cold), because the end of the phase
lies on the edge where the opening switches move the output within tens of picoseconds. The
bench takes about 9 CPU-minutes at ss_cold, against 2.5 with 200 ps and two steps fewer.

With both changes (``signoff run`` of both configurations on the circuits of commit 03fde0f)
integrator 1 reads 0.034 / 0.048 / 0.132 / 0.020 % at tt / ss_cold / ss_hot / ff_hot, the
worst at ss_hot from the 182 mV step from reset (the steps of normal operation 0.104 and 0.117 %
there, so the stretch row settle_margin_int1 stays missed at ss_hot only). Integrator 2 reads
0.011 / 0.014 / 0.0039 / 0.016 %, the state gains 0.993 to 0.999, crosstalk 71 / 38 / 179 /
136 ppm and the phase margins as before. The ota_gain bench's common mode at ff_hot rose from
6.8 to 7.1 mV (cm_switched), the whole macro's wake-up at ff_hot reads 0.530 us with the
common mode 6.4 mV from VCM at most (5.9 mV before) and its start-up at ss_cold 0.592 us (2.0
mV). make headroom is unchanged (the adder's 45.1 and 34.5 mV), and make overload at tt
recovers in 10 periods, as before. The loop reads ser_db 59.0 /
58.6 / 60.8 / 59.6 dB and 60.2 / 59.1 / 59.0 dB in the mismatch samples, with 2.12 mW.

The schematic core's output common mode at ff_hot (x2 10.5 mV below VCM in the whole macro,
as found in that run) matters to no figure of this project: every bench simulates the
extracted core, and the neutralizing capacitors are sized for the drawn wiring, so the
schematic alone is neutralized the other way and is not the circuit that is delivered. A user
who simulates the macro with the schematic core should expect the shared OTA's common mode to
miss the 10 mV band at ff_hot. That view was not run again on this change.
