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

The wakeup bench (four release offsets, 250 MOSFETs with d_cosim) took 124 CPU-minutes at tt
and the startup bench 23 to 26, far over the 3 minutes per bench run of the plan, so both are
make targets outside CI. Both rows are unmet for a reason other than speed: the bias currents
settle within 0.43 us, but the shared OTA's output common mode settles about 15 mV below vcm
and the adder's 57 to 100 mV below it, depending on history, which points to a node without a
DC path in the adder's common-mode loop.

Power-down leakage through VCM
------------------------------

In power-down the CMFB parks cmc at vcm, which turns the OTA's common-mode sinks on while the
cascode gates float, and the VCM pin then supplies about 10 uA at tt and 1.8 uA at ff_hot. The
pd bench prints this as refs_ua beside pd_current_ua, which counts VDDA and IBIAS only. It is
not fixed yet.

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
period), so 136 periods take about 82 CPU-minutes. In a 58-period overload run at tt, though,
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
