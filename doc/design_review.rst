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
     - wakeup bench at four release offsets and startup bench (make wakeup, make startup;
       about 2 CPU-hours and 25 CPU-minutes a corner, so outside CI); both unmet and pending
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
     - At most 500 MOSFETs, minutes = 90 on the loop bench, record length set by CPU time
     - loop bench prints cpu_s and iterations; the loop still takes about 67 CPU-minutes for
       120 periods at tt (design notes, Loop simulation time)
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
