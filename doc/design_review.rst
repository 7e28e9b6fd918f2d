Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the specification
and the plan. The first review found R1 to R10; a second reading of the plan found S1 to S5.
Each finding is kept here with the test or run that covers it. Where that part is not built
yet, the table says so and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold four SAR decisions, DWA and setup took 6.7 to 7.1 ns of the 6.25 ns window,
       and the bit could not lead its own ready clock
     - high
     - Set/reset latch holds each decision; ready is made from the latched outputs through at
       least 0.25 ns; DWA offsets are precomputed during the conversion
     - sar deck at every corner (rows sar_window and sar_codes); loop bench cut-short count
       (row cut_short)
   * - R2
     - d_cosim's default 1 ns output delay stopped the SAR after two bits
     - high
     - d_cosim delay 50 ps and every bridge delay set in the loop deck
     - loop bench cut-short count at tt; tests/test_logic_cosim.py withholds ready and checks
       the timeout code
   * - R3
     - Thermal noise exceeded its budget at the hot corners
     - high
     - References widened to 0.95 V and 0.25 V, noise budget of 73 uV written term by term
     - model bench with .noise (not built yet; pending)
   * - R4
     - The wake-up budget summed to the 1 us limit
     - high
     - CMFB capacitors precharged in power-down, fast-charge of the bias lines, budget 0.6 us
     - wakeup and startup benches at every corner in CI, with the phase lines driven at the
       logic's timing; the release-offset sweep is make wakeup-sweep
   * - R5
     - Open-loop x2 agreement integrated every model difference twice
     - high
     - One-step prediction from the transistors' states of the period before
     - loop bench writes the per-period states (periods.csv); the model comparison is not
       built yet (pending)
   * - R6
     - READY and CLK as related clocks failed STA, and as asynchronous ones went unchecked
     - high
     - No falling-edge registers; crossings bounded by max-delay constraints
     - OpenROAD flow (not built yet; pending, see S2)
   * - R7
     - The loop bench cost more than signoff's 30-minute run limit
     - high
     - MOSFETs spent sparingly, minutes = 100 on the loop bench, record fixed at 136 periods
     - loop bench prints cpu_s, iterations, time points and its MOSFET count (row
       loop_evaluations); 136 periods took 78 to 84 CPU-minutes and 2.40 to 2.60 million
       evaluations a period at reltol 2e-4 in the CI run on commit 100df06 (design notes,
       Second pass on the drawn core)
   * - R8
     - Integrator 1 settling had no margin at ss_hot with wcs capacitors
     - medium
     - gm of at least 3.3 mS at ss_hot, seven full slots per integration phase
     - settle bench at every corner; stretch rows settle_margin_int1 and settle_margin_int2 at
       0.1 %; ss_cold and ss_hot are not met yet and stand in signoff/pending
   * - R9
     - The settling figure had no reference and counted the static error of finite gain
     - medium
     - Error against the same step held ten times longer, from the other integrator's
       opposite extreme
     - tests/test_measure.py (8 time constants, a 0.5 % static error, truncated and garbled
       waveforms); settle bench
   * - R10
     - A one-slot or one-period slip of the ser_db pairing and a cold filter ate its margin
     - medium
     - Each code paired with the input at Cs1's sampling edge of the same period; the filter
       runs over the whole record and judges only settled outputs
     - tests/test_measure.py (known sine, one-slot skew, one-period slip, short record); loop
       bench at tt

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A last SAR bit arriving just before slot 9 reaches CODE but not the unit selects, so
       CODE differs from the code the DAC applies, an error that is not noise-shaped
     - high
     - Only the unit selects are registered at slot 9; CODE and the next DWA pointer are
       derived from the registered selects
     - tests/cases/tb_logic.sv (random decision delays across slot 9, code checked against the
       applied selects)
   * - S2
     - An asynchronous clock group between READY and CLK cancels the max-delay limits on the
       SAR-to-DAC paths, so a slow route passes every slack row
     - high
     - No asynchronous group; each crossing gets set_max_delay -ignore_clock_latency with hold
       false paths, and the flow fails unless every crossing reports a setup slack
     - OpenROAD flow (not built yet; the rule stands in signoff/pending)
   * - S3
     - With CLK stopped before PD is raised, a synchronised PD never takes effect
     - high
     - PD asserts asynchronously on pd_a; only its release is synchronised
     - pd bench with the logic in d_cosim, CLK stopped in slot 12 before PD rises
   * - S4
     - The integrator 1 settling bench started with the OTA output at -delta/2 instead of the
       +delta/2 that the loop leaves, which under-reads the error
     - medium
     - The step starts with x2 at +delta/2, and the mirrored case runs too; the worse is
       reported
     - settle bench
   * - S5
     - X2 is undriven during its stated valid window and no pin shows the phase
     - medium
     - X2 is valid while PH_I2 is high; PH_I2 is a pin, and the next stage tracks during PH_I2
       and samples before the pin switch opens
     - loop bench loads X2 with a switched 0.25 pF capacitor driven from PH_I2

Review of the first cut
-----------------------

The first cut was reviewed once it ran at tt, with one diagnostic loop at ss_cold, 48-period
loops at ss_cold and ss_hot with internal nodes saved, the settle bench at ss_cold with the
DAC plates saved, and a fresh clone used as a new user would.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The DAC's n-side plates were inverters between VREFN and VREFP, so at ss_cold a plate
       was still moving when integrator 1's bottom plate opened, and 40 to 50 % of each DAC
       reset step was trapped on the summing node
     - high
     - Every plate switch has a VDD-level gate line; every plate is at rest before the bottom
       plate opens
     - DAC-clear case of the settle bench (row dac_clear, 5 mV); loop_corners
   * - L2
     - No way back from overload; from the slot-0 operating point both integrators ran to the
       rails at ss_cold and ss_hot and stayed there
     - high
     - Reset switches tie each integrator's output plates to vcm outside its phase; both are
       held in reset for 8 periods after RST_N or PD is released; an overload detector resets
       them for one period after 8 end codes in a row, with OVL as a pin
     - tests/cases/tb_logic.sv (hold and overload cases against a reference);
       tests/cases/logic_cosim.sp; tests/test_overload.py (run length from the ideal loop); loop
       bench started through the logic's reset; make overload on transistors (design notes)
   * - L3
     - Four SAR decisions took 5.83 ns of 6.25 ns at ss_cold, and the comparator could start
       before the CDAC had sampled
     - high
     - PH_ADD in slots 2 and 3, the SAR in slots 4 to 8 (7.8 ns); the first comparator clock
       made from the CDAC's delayed sampling edge
     - sar bench through the loop's driver chain (rows sar_window, sar_codes); row cut_short
       at every corner
   * - L4
     - Mid-rail switches barely conducted at 1.08 V and -40 C, and integrator 1 settled to
       0.44 % with a 1.8 ns tail
     - high
     - Transmission gates sized for ss_cold, or NMOS switches on a shared bootstrapped line;
       CMFB bank switches sized for ss_cold and the banks back at 80 fF with dummy switches
     - settle bench on the extracted core (rows settle_int1, settle_int2); soa bench (rows soa,
       soa_cold_high_supply)
   * - L5
     - Magic extracts every finger as a MOSFET, so a core drawn finger for finger would take
       the loop to about 820 MOSFETs
     - high
     - Fingers at most 10 um wide; Magic's 384 fingers merged back into the schematic's 62
       devices by a build step (gopshare/fingers.py) whose netlist is the core's extracted key
     - signoff/core.toml (DRC, LVS, core_gain on the merged netlist); tests/test_fingers.py;
       loop bench counts (row loop_evaluations)
   * - L6
     - VDS - VDSAT was negative at ff_hot and ss_hot in both OTAs
     - medium
     - Folding node raised, cascode replica drop widened, adder cascodes from a replica
     - headroom deck (make headroom, table in the design notes); ota_gain
   * - L7
     - In power-down the CMFB parked cmc at vcm, and VCM fed ground through the OTA's sinks
     - medium
     - cmc and the cascode gates parked at VSSA; pd_current_ua counts every pin
     - pd bench at ff_hot (row pd_current)
   * - L8
     - The output common modes settled 15 mV (shared OTA) and 57 to 100 mV (adder) below vcm
     - medium
     - Replica bias within 5 mV of the needed sink gate voltage; adder common-mode loop with a
       DC path from any start
     - wakeup and startup benches at every corner; ota_cm_mv and adder_cm_mv figures. On the
       extracted core the shared OTA's output common mode first ended 28 to 70 mV high, from
       phase lines beside the CMFB bank plates; with the plates' neighbours changed ota_cm_mv
       reads 4.7 mV at tt (design notes, Second pass on the drawn core)
   * - L9
     - wakeup and startup took 124 and 25 CPU-minutes, make sim printed nothing for an hour,
       and make test failed on a fresh machine
     - medium
     - Phase lines driven at the logic's timing; progress lines from the co-simulation;
       requirements.txt installed by the make targets
     - wakeup and startup in CI at every corner; make sim; .ci/run on a clean clone with an
       empty HOME

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Bootstrapped switches exceeded the kit's 1.6 V terminal limit (2.12 V at ff_hot with
       the input at 1.5 times full scale)
     - high
     - Bootstrap PMOS gated from the capacitor's bottom plate; boost limited, with wider
       lift devices so that the lower level still rises in time
     - soa bench at every corner (row soa) and at 1.32 V and -40 C (row soa_cold_high_supply)
   * - M2
     - No run length separates a full-scale input from a latched loop
     - high
     - Maximum stable amplitude of -1 dBFS, run length 8 set on the ideal loop, OVL marks
       inputs above it
     - tests/test_overload.py; tb_logic overload case; the model's overload case is not
       built yet (pending)
   * - M3
     - With the revision's devices the loop would take about 91 CPU-minutes and CI 105 to 135
     - high
     - Row on MOSFET evaluations a period (2.8 million); event-domain clock; configurations
       run side by side
     - loop bench counts (row loop_evaluations); .ci/run stage times
   * - M4
     - Precharging the CMFB to its operating voltage in power-down needs the bias that
       power-down turns off
     - medium
     - Capacitors precharged to vcm with cmc at VSSA; the wake-up counts the refreshes
     - pd bench; wakeup bench

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Each integrator's stored state moved when its phase ended: poles of 0.98 to 1.10
     - high
     - Ci's own plate, joined to the summing node only in its phase, is cut off first
     - hold bench at every corner (rows state_gain_int1 and state_gain_int2)
   * - D6
     - Whole macro at ff_hot: the shared OTA's output common mode 8 to 9 mV above VCM
     - medium
     - Phase 1's delayed complement switches before its true line, so the CMFB bank leaves its
       precharge before joining
     - rows wakeup_macro and startup_macro
   * - D7
     - Integrator 1 stepped 182 mV from reset settled to 0.28 to 0.34 % at ss_cold
     - high
     - Integrator 2's tracking NMOS 16 um and the CMFB banks' output-side NMOS 4 um, which
       conduct near 0.5 V
     - settle bench, four steps from the reset state (row settle_int1)
