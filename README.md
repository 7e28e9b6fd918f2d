# gopshare

gopshare is a second-order discrete-time delta-sigma modulator macro on IHP SG13G2 with
1.2 V sg13_lv devices. It samples at 40 MS/s, converts a 1 MHz band (OSR 20) into a 4-bit
code and is specified for at least 68 dB SNDR. One fully differential folded-cascode OTA is
shared between the two integrators of a feedforward (CIFF) loop: it serves integrator 2 in
slots 1 to 7 of each 25 ns period and integrator 1 in slots 9 to 15, with its inputs shorted
in the reset slots between. Each integrating capacitor has a plate of its own that is joined
to its summing node only in its own phase and floats between phases, so the charge that the
opening output switches leave on the integrator output does not reach the stored state. A
separate folded-cascode adder with 1/3 attenuation feeds a self-timed 4-bit SAR quantizer,
and data-weighted averaging drives a 15-unit capacitor DAC. The second-integrator output is
brought out for the second stage of a later 2-1 MASH.

## Block diagram

```
            +------------+   Cs1 0.5p   s1   Ci1 0.5p        x1      Cs2 0.2p  s2  Ci2 0.2p   x2
 INP/INN -->| bootstrap  |----||--------+-/---||----+---------+-------||------+-/--||----+----> X2P/X2N
 (50 ohm)   | switches   |              |           |         |               |          |     (ph_i2)
            +------------+              |    +------+---------+---------------+----------+
                 |                      |    |  shared OTA + SC CMFB (core):            |
                 |   15 x 23.8f DAC ----+    |  ph_i1: s1 -> x1,  ph_i2: s2 -> x2,      |
                 |   (DWA selects)           |  ph_rst: inputs to vcmi                  |
                 |                           +------------------------------------------+
                 |  Ca0        Ca1 (x1)   Ca2 (x2)
                 +---||----+----||----+----||---+
                           |  adder (1/3), own OTA and CMFB  |--> CDAC 4 bit --> StrongARM --> ready
                           +---------------------------------+                        |
                                                                                      v
   CLK 640 MHz -->  logic (SystemVerilog): phases, self-timed SAR, DWA, PD  --> CODE[3:0], PH_I2
```

## Results

Every figure below comes from one `signoff run` of both configurations (nominal corners and
three fixed-seed mismatch samples at tt) on the circuits and benches of commit 03fde0f, in its
working tree on 2026-12-22; that run's planted-fault check was stopped before it ended. The
exceptions are the whole macro's wake-up at tt, ss_cold and ss_hot and its start-up at tt and
ss_hot, with their common-mode figures. Those come from `signoff sim` at each corner on commit
7dc70cf (ss_cold's wake-up on 7214ffe), before the integrator 2 tracking switch and the CMFB
bank switches were widened, and were not run again on this circuit. The shared core (OTA,
CMFB, integrator switches and the neutralizing capacitors) is drawn and every bench simulates
its extracted netlist, with Magic's capacitances and its parallel fingers merged; every other
block is a schematic with junction areas and estimated wire loads. Bold figures miss their
limit. The rows still open (the model, the logic bench and the flow) stand in
[signoff/pending](signoff/pending) with their reasons. The loop runs took 62 to 65
CPU-minutes beside the other jobs, against 27 to 29 minutes for the same number of MOSFET
evaluations on commit 7214ffe. After `make check` the full set is in
`build/signoff/gopshare/spec/table.md`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Loop ser_db (sinc2, 128 running periods) | >= 50 dB | 59.0 | 58.6 | 60.8 | 59.6 | loop, transistors with the logic in d_cosim |
| Loop ser_db with mismatch (3 samples, tt) | >= 50 dB | 60.2 / 59.1 / 59.0 | | | | loop |
| Power, analog and comparator | <= 4 mW | 2.12 | | | | loop |
| Periods cut short at slot 9 | 0 | 0 | 0 | 0 | 0 | loop |
| MOSFET evaluations a period (546 MOSFETs) | <= 2.8 million | 2.54 | 2.64 | 2.46 | 2.47 | loop |
| Shared OTA DC gain over +-0.15 V | >= 50 dB | 56.5 | 54.0 | 54.2 | 58.2 | ota_gain, and core_gain of the core configuration |
| Integrator 1 settling error, steps of 133 mV and, from reset, 182 and 261 mV | <= 0.2 % | 0.034 | 0.048 | 0.132 | 0.020 | settle |
| Integrator 2 settling error | <= 0.2 % | 0.011 | 0.014 | 0.0039 | 0.016 | settle |
| Integrator 1 state gain (pole), states of both signs | 0.99 to 1.01 | 0.994 | 0.997 | 0.996 | 0.996 | hold |
| Integrator 2 state gain (pole), states of both signs | 0.99 to 1.01 | 0.997 | 0.993 | 0.993 | 0.999 | hold |
| Charge left by the DAC clear | <= 5 mV | 0.09 | 0.77 | 0.51 | 0.11 | settle |
| Phase margin, integrator 1 / 2 | >= 60 deg | 78.0 / 75.0 | 68.4 / 66.1 | 76.1 / 72.7 | 77.0 / 73.9 | stability |
| Phase margin, adder | >= 60 deg | 71.4 | 72.5 | 71.5 | 67.1 | stability |
| CM loop margin, shared OTA / adder | >= 45 deg | 90.6 / 71.6 | 96.8 / 71.0 | 94.4 / 71.9 | 92.2 / 70.6 | stability |
| Smallest margin of the local loops | >= 45 deg | 67.1 | 66.4 | 67.9 | 67.5 | stability |
| Wake-up of the whole macro from PD release | <= 1 us | 0.505 | 0.617 | 0.567 | 0.530 | wakeup_macro: own quantizer, DAC and logic |
| Start-up of the whole macro from a supply ramp | <= 1 us | 0.505 | 0.592 | 0.542 | 0.530 | startup_macro |
| Shared OTA's output common mode from the VCM pin at the ends of its phases, whole macro, from 0.65 us after release | <= 10 mV | 2.3 | 2.0 | 1.2 | 6.4 | wakeup_macro, startup_macro |
| Wake-up from PD release, blocks without the quantizer, one-bit decision of ideal sources | <= 1 us | 0.505 | 0.579 | 0.554 | 0.530 | wakeup |
| Start-up from a supply ramp, the same blocks | <= 1 us | 0.504 | 0.578 | 0.529 | 0.528 | startup |
| Power-down current, every pin, clock stopped | <= 10 uA | | | | 5.66 | pd |
| SAR: four decisions from the end of slot 3 | <= 6.95 ns | 4.16 | 6.52 | 5.97 | 3.25 | sar |
| SAR: codes captured right | 1 | 1 | 1 | 1 | 1 | sar |
| Adder settling in its two slots | <= 1.7 % | 0.067 | 0.86 | 1.22 | 0.56 | adder |
| Adder current | <= 0.5 mA | 0.43 | 0.37 | 0.40 | 0.47 | adder |
| Largest terminal voltage of a bootstrapped device, input at 1.5 FS | <= 1.6 V | 1.45 | 1.41 | 1.39 | 1.49 | soa |
| The same at 1.32 V and -40 C | <= 1.6 V | | 1.58 | | | soa |
| Integrator crosstalk | <= 1000 ppm | 71 | 38 | 179 | 136 | crosstalk |
| SNDR from the model | >= 68 dB | not built | | | | |

The stretch row settle_margin_int1 (half the specification's settling error, 0.1 %) is missed
at ss_hot with 0.132 %; the design notes (Second pass on the drawn core, and Integrator 1 at
the ends of its range) give the causes. The shared core is 21,872 um2 (Magic's figure,
`signoff run signoff/core.toml` in the working tree of commit 03fde0f) and passes DRC and LVS.

![Shared core layout](doc/core_layout.png)

## Set-up

The project needs the machine's EDA tools (ngspice 45 with Verilator support, Verilator,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`.
Both commands below install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make sim` | Builds the logic and runs the whole modulator at tt through `signoff sim` (8 held and 128 running periods; 64 CPU-minutes at tt beside the other jobs in the run on commit 03fde0f), printing its progress every 8 periods and then ser_db, power and the cut-short count |
| `make check` | Runs the unit tests, then `signoff run` on each configuration in `signoff/`, side by side |

Other targets: `make overload` (the transistor overload case at tt and ss_cold), `make headroom`
(the operating-point table of both OTAs), `make crossed BENCH=name` (one bench at the crossed
corners of `crossed/gopshare_crossed.toml`) and `make tables` (the gm/ID, inverter delay and
switch tables in `tables/`). `make all` also draws the shared core (`make layout`, into
`build/layout/core.gds`), extracts it with Magic and merges its parallel fingers (`make
extract`, into `build/extracted/core_merged.spice`, the netlist that every bench simulates in
place of the core's schematic); `make layout-png` redraws `doc/core_layout.png`.

`signoff` is the project's sign-off tool. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | in | Differential input around VCM: full scale 1 V peak-to-peak differential, maximum stable amplitude -1 dBFS |
| X2P, X2N | out | Second-integrator output, driven in PH_I2 (slots 1 to 7); the next stage tracks it during PH_I2 and samples before slot 8, with 0.25 pF per side |
| PH_I2 | out | Phase of the X2 pins, for the next stage |
| OVL | out | High for each period in which the overload detector resets both integrators (after 8 end codes in a row) |
| VREFP, VREFN, VCM | in | References 0.95 V, 0.25 V and 0.6 V |
| IBIAS | in | 10 uA sunk by the macro. In power-down the macro pulls the pin up to VDDA, so the source must be a current source on VDDA (a PMOS mirror) or one that powers down with the macro. An ideal source, or one from a supply above VDDA, would push its current into VDDA in power-down |
| CLK | in | 640 MHz master clock, 16 slots per conversion |
| RST_N, PD | in | Logic reset (active low) and power-down (active high, acts at once, released on CLK); both integrators are held in reset for 8 periods after either is released, and RST_N alone leaves the analog blocks biased |
| CODE[3:0] | out | Quantizer code, equal to the number of DAC units applied, valid from slot 10 |
| VDDA, VSSA | supply | Analog blocks, comparator and switch drivers |
| VDDD, VSSD | supply | Logic |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE; `modulator.spice` is the top level |
| `rtl/` | Logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, the loop bench and the whole macro's wake-up and start-up bench |
| `gopshare/` | Measurements (ser_db, settling, recovery, wake-up, device counts, the overload run length) and the finger merge of the extracted core, with their tests in `tests/` |
| `scripts/` | Table generator |
| `tables/` | gm/ID and delay tables, generated by `scripts/gmid_tables.py` |
| `layout/` | The shared core's layout script (gdstk, with the kit's PCells made by KLayout), its picture and the configuration of Magic's own extraction |
| `signoff/` | Sign-off configurations (the modulator, of kind models, and the shared core, of kind analog), the locked limits and the pending list |
| `crossed/` | Configuration of the crossed corners, run one bench at a time outside CI |
| `tests/faults/` | Planted faults, each a patch that signoff applies to a copy |
| `doc/` | Design review and design notes |
