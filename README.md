# gopshare

gopshare is a second-order discrete-time delta-sigma modulator macro on IHP SG13G2 with
1.2 V sg13_lv devices. It samples at 40 MS/s, converts a 1 MHz band (OSR 20) into a 4-bit
code and is specified for at least 68 dB SNDR. One fully differential folded-cascode OTA is
shared between the two integrators of a feedforward (CIFF) loop: it serves integrator 2 in
slots 1 to 7 of each 25 ns period and integrator 1 in slots 9 to 15, with its inputs shorted
in the reset slots between. A separate folded-cascode adder with 1/3 attenuation feeds a
self-timed 4-bit SAR quantizer, and data-weighted averaging drives a 15-unit capacitor DAC.
The second-integrator output is brought out for the second stage of a later 2-1 MASH.

## Block diagram

```
            +------------+   Cs1 0.5p   s1   Ci1 0.5p        x1      Cs2 0.2p  s2  Ci2 0.2p   x2
 INP/INN -->| bootstrap  |----||--------+-----||----+---------+-------||------+----||----+----> X2P/X2N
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

Every figure below is from the schematic, with junction areas and estimated wire loads, and
comes from one run of `.ci/run` on a clean clone (2026-12-20, `signoff run
signoff/gopshare.toml`, nominal corners and three fixed-seed mismatch samples at tt), except
the wake-up and start-up rows, which come from `signoff sim` runs of the same wakeup and
startup decks (what `make wakeup` and `make startup` run) at the corners named in
signoff/pending. Bold figures miss their limit. After `make check` the full set is in
`build/signoff/gopshare/spec/table.md`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Loop ser_db (sinc2, 120 periods) | >= 50 dB | 58.7 | **1.7** | **7.5** | 57.3 | loop bench, transistors with the logic in d_cosim |
| Loop ser_db with mismatch (3 samples, tt) | >= 50 dB | 57.8 / 58.3 / 56.6 | | | | loop bench |
| Power, analog and comparator | <= 4 mW | 2.17 mW | | | | loop bench |
| Periods cut short at slot 9 | 0 | 0 | | | | loop bench |
| Shared OTA DC gain over +-0.15 V | >= 50 dB | 66.8 | 53.1 | 59.7 | 59.5 | ota_gain bench |
| Integrator 1 settling error | <= 0.2 % | 0.0038 | **0.44** | 0.084 | 0.0013 | settle bench |
| Integrator 2 settling error | <= 0.2 % | 0.151 | 0.166 | 0.167 | 0.055 | settle bench |
| Phase margin, integrator 1 / 2 | >= 60 deg | 78.8 / 77.8 | 64.5 / 64.7 | 76.1 / 74.2 | 71.3 / 69.8 | stability bench |
| Phase margin, adder | >= 60 deg | 76.0 | 77.0 | 76.5 | 69.1 | stability bench |
| CM loop margin, shared OTA / adder | >= 45 deg | 91.3 / 82.7 | 107.0 / 82.5 | 94.0 / 84.4 | 100.3 / 80.0 | stability bench |
| Power-down current, clock stopped | <= 10 uA | | | | 1.76 | pd bench (VDDA and IBIAS; the references add 1.81) |
| SAR: four decisions | <= 5.4 ns | 3.71 | **5.83** | 5.24 | 2.77 | sar bench |
| SAR: codes captured right | 1 | 1 | **0** | **0** | **0** | sar bench |
| Integrator crosstalk | <= 1000 ppm | 535 | 612 | 128 | 300 | crosstalk bench |
| Wake-up, start-up | <= 1 us | unmet | | | | make wakeup, make startup (outside CI) |
| SNDR from the model | >= 68 dB | not built | | | | |


Rows not yet met stand in [signoff/pending](signoff/pending) with their best figure.

## Set-up

The project needs the machine's EDA tools (ngspice 45 with Verilator support, Verilator,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`.
Both commands below install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make sim` | Builds the logic and runs the whole modulator at tt through `signoff sim` (8 held and 128 running periods, about 82 CPU-minutes), printing its progress every 8 periods and then ser_db, power and the cut-short count |
| `make check` | Runs the unit tests, then `signoff run` on each configuration in `signoff/`, side by side |

Other targets: `make overload` (the transistor overload case at tt and ss_cold), `make headroom`
(the operating-point table of both OTAs), `make crossed BENCH=name` (one bench at the crossed
corners of `crossed/gopshare_crossed.toml`) and `make tables` (the gm/ID, inverter delay and
switch tables in `tables/`).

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
| IBIAS | in | 10 uA sunk by the macro; no current in power-down |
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
| `benches/` | ngspice decks and the loop bench |
| `gopshare/` | Measurements (ser_db, settling, wake-up) with their tests in `tests/` |
| `scripts/` | Table generator |
| `tables/` | gm/ID and delay tables, generated by `scripts/gmid_tables.py` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and design notes |
