# bhinna-conveyor

Bhinna-conveyor is a SKY130 analog front end for a bridge-sensor readout chip, such as a pressure or strain interface. A differential difference current conveyor (DDCC) instrumentation stage amplifies the bridge signal by 10 V/V, a three-conveyor biquad low-pass filters it at 100 kHz with Q = 0.707, and a conveyor buffer drives the chip's ADC. All five conveyors are copies of one transistor-level cell with complementary, constant-gm input pairs and class-AB X and Z stages. The channel runs from 1.62 to 1.98 V over -40 to 85 C. It uses no clock, and the bias current (10 uA) and the mid-rail reference (VREF) come from outside.

```
 bridge   INP ─┐  ┌──────────┐  vf  ┌───────────────────────┐  LP  ┌────────┐ OUT
 (VDD/2)  INN ─┴─►│ inst_amp ├─────►│ biquad                ├─────►│ buffer ├─────► ADC
                  │ DDCC     │      │ bp, sum, lp followers │  BP  │ DDCC   │  2 pF ∥ 20 kΩ
                  │ R_X, R_Z │      │ C1 C2 R1 R1 R2        ├─►    └────────┘  to VREF
                  └────▲─────┘      └───────────▲───────────┘           ▲
 IBIAS 10 uA ─► bias ──┴── IB, 5 uA each ───────┴───────────────────────┘
```

The design is described in doc/architecture.rst, its review in doc/design_review.rst, the failures met while designing it in doc/design_notes.rst, and the runs at the crossings of the specification's ranges in doc/crossings.rst.

## Status

The conveyor is drawn in Magic and its own configuration, signoff/ddcc.toml, ends `SIGNOFF PASS`: zero DRC errors, an LVS match, and no dead zone of the extracted cell's input gm at any corner. The channel, signoff/channel.toml, simulates that extraction in all five conveyor instances (the bias block is not drawn and keeps its schematic), and ends `SIGNOFF OPEN`. Gain, flatness, offset, CMRR, filter Q, power, function, start-up and the instrumentation, sum, bp and lp phase margins are met at every corner. Open are THD at 1.62 V (at 10 kHz, at 50 kHz and over mismatch), the buffer's phase margin at ff_hot (42.6 deg, where the extracted routing took 2.7 deg), the Z/X transfer and follower bandwidth rows that the Miller current sets, X output resistance at ff_hot, the cell offset and offset-step rows, the noise stretch row, the crossings at skewed process, and the datasheet, which is not built. Each stands in signoff/pending with its best figure and reason, and the attempts made on each are in doc/design_notes.rst.

## Results

Every figure below is from one `signoff run signoff/channel.toml` with the extracted conveyor in every instance and the bias block's schematic, made on 24 December 2026 at commit ce9ef15. The later reordering of the routing tracks moved each inner net's capacitance by at most 35 fF, and a shortened stability deck at the buffer's worst point read 42.3 deg on it against 42.6 deg. Mismatch rows are 30 fixed-seed samples at tt (10 for the distortion row).

| row | limit | best | worst | status |
|---|---|---|---|---|
| gain at 1 kHz (V/V) | 9.8 to 10.2 | 10.011 | 9.950 (ff_hot) | met |
| gain flatness over common mode (%) | at most 4 | 0.46 | 1.95 (ff_hot) | met |
| offset, sigma of 30 samples at tt (mV) | at most 3 | 2.59 | 2.76 (common mode 1.7 V) | met |
| CMRR at 1 kHz, worst of 30 samples at tt (dB) | at least 60 | | 66.6 | met |
| THD at 1.2 Vpp, 10 kHz, 1.62 V (dB) | at most -60 | -63.3 | -50.3 (ff_hot) | missed |
| filter Q | 0.672 to 0.742 | | 0.696 (ss_cold) to 0.714 | met |
| idle power at tt (mW) | at most 1.0 | | 0.715 | met |
| input noise at 10 kHz at tt (nV/rtHz), stretch | at most 40 | | 62.6 | missed |
| 10 kHz swing at -60 dB THD, model, stretch (Vpp) | | 1.480 (ff_hot) | 1.226 (ss_cold) | printed |
| function, channel from power-up, 1 kHz (V/V) | 9.8 to 10.2 | 10.013 | 9.953 (ff_hot) | met |
| phase margin, instrumentation (deg) | at least 45 | 85.8 | 81.4 (ff_hot) | met |
| phase margin, sum follower (deg) | at least 45 | 66.8 | 63.8 (ff_hot) | met |
| phase margin, bp follower (deg) | at least 45 | 72.2 | 58.9 (ff_hot) | met |
| phase margin, lp follower (deg) | at least 45 | 66.8 | 65.8 (ff_hot) | met |
| phase margin, buffer (deg) | at least 45 | 54.0 | 42.6 (ff_hot) | missed |
| start-up settling (us) | at most 100 | 1.7 | 10.5 (ss_cold) | met |
| model -3 dB frequency against transistors (%) | at most 3 | 0.041 (ss_cold) | 0.495 (ff_hot) | met |

The two model rows are from `signoff sim signoff/channel.toml model` at each corner at commit a871197, which was made after the whole run and changed no circuit. The run's summary gives each row's worst and best corner, not each corner. The project's own rows, in the same form:

| row | limit | best | worst | status |
|---|---|---|---|---|
| cell total gm over common mode (%) | at most 15 | 10.6 | 12.6 (ff_hot) | met |
| cell k over common mode (%) | at most 2 | 0.46 | 1.95 (ff_hot) | met |
| cell k at mid-rail (%) | at most 0.5 | 0.10 | 0.42 (ff_hot) | met |
| Z/X ratio at 1 kHz (%) | at most 0.5 | 0.041 | 0.065 (ss_cold) | met |
| Z/X magnitude to 300 kHz (%) | at most 0.3 | 0.91 | 2.47 (ss_cold) | missed |
| Z/X phase to 300 kHz (deg) | at most 0.5 | 6.89 | 10.78 (ss_cold) | missed |
| Z error current, sigma of 30 samples at tt (uA) | at most 0.35 | | 0.280 | met |
| X output resistance (ohm) | at most 5 | 2.03 | 7.56 (ff_hot) | missed |
| X drive (uA) | at least 50 | 495 | 405 (ss_cold) | met |
| cell supply current at tt (uA) | at most 90 | | 77.4 | met |
| cell offset, sigma of 30 samples at tt (mV) | at most 1.3 | | 2.45 | missed |
| follower offset step, three sigma of 30 samples at tt (mV) | at most 0.3 | | 9.41 | missed |
| THD at 50 kHz, 120 mVpp input, 1.62 V (dB) | at most -60 | -54.1 | -43.2 (ff_hot) | missed |
| THD at 1.62 V, worst of 10 mismatch samples at tt (dB) | at most -60 | -52.6 | -37.0 | missed |
| unity-gain frequency, bp follower (MHz) | at least 10 | 4.73 | 4.59 (ff_hot) | missed |
| unity-gain frequency, sum follower (MHz) | at least 10 | 5.05 | 4.76 (ff_hot) | missed |
| unity-gain frequency, lp follower (MHz) | at least 10 | 6.01 | 5.53 (ff_hot) | missed |
| margin of a 100 ohm VREF source (deg) | at least 45 | 92.9 | 92.6 (ss_cold) | met |
| cell total gm, extracted cell alone (signoff/ddcc.toml) | at most 15 | 10.6 | 12.6 | met |

The conveyor schematic with estimated wire loads gave 45.3 deg of buffer margin at ff_hot, 1.82 mV of cell offset and -43.2 dB of THD over mismatch; on the extraction the mismatch draws fall on devices in another order, and a 30-sample sigma varies by about 13 %.

![conveyor layout](doc/ddcc_layout.png)

The drawn conveyor (above, from `make plot`) measures 44 500 um2 in signoff/ddcc.toml, twice the area budget of the architecture.

## Interface

| pin | function |
|---|---|
| INP, INN | bridge outputs, common mode 0.1 V to VDD - 0.1 V |
| VREF | mid-rail reference input, VDD/2, from a resistive source of 0 to 100 Ω |
| IBIAS | 10 uA bias current into the pin |
| OUT | filtered output, 2 pF ∥ 20 kΩ to VREF at most |
| LP, BP | low-pass and band-pass nodes of the biquad |
| VDD, VSS | supply, 1.62 to 1.98 V |

The ADC must convert OUT against the channel's VREF pin. The signal currents of the gain and filter resistors, the ADC load and two Z outputs return to VREF, so with a 100 Ω reference source the pin moves by about 2 % of OUT, and a converter that uses its own mid-rail sees a gain about 2 % high. Such a converter needs a VREF source below 5 Ω.

## Set-up

The project needs ngspice, Icarus Verilog, Magic, Netgen, the SKY130 PDK under `PDK_ROOT` (sky130A), Python 3 and the sign-off command `signoff`, which judges the design against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list in signoff/pending.

```
export PDK_ROOT=/opt/pdk
make test
```

`make test` (which .ci/run calls) draws the conveyor from layout/ddcc.tcl (`make layout`), runs the tests of the benches' measurements and then `signoff run` on every configuration in signoff/, and prints the open items. `make channel` runs the main job, the whole channel from power-up at the typical corner. `make sim BENCH=gain CORNER=ss_cold` runs one bench at one corner. `make crossings` runs each block's shortest bench at the crossing corners, outside CI. `make model` runs the channel's real-number model alone in Icarus Verilog with its typical parameters.

One whole run of .ci/run in a fresh clone with the extracted conveyor took 24 min 39 s of wall time on this project's 8-core machine, part of it shared with other simulations, most of it in the stability bench, the mismatch runs and the distortion transients. The figure is a benchmark, not a timed test.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | the cell (ddcc), the bias block and the block levels, hand-written SPICE |
| bench/ | the ngspice testbenches, one per figure group, their shared sources, and the model's command bench |
| model/ | the channel's real-number SystemVerilog model, its testbench and its typical parameters |
| layout/ | the conveyor's Magic Tcl layout script and the script that draws its picture |
| signoff/ | the sign-off configurations of the channel and of the drawn conveyor, the locked limits and the pending list |
| tests/ | tests of the benches' measurements, stand-in circuits and recorded cases |
| doc/ | architecture, design review, design notes, crossing runs and the layout picture |
