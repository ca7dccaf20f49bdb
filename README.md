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

The conveyor is drawn in Magic and its own configuration, signoff/ddcc.toml, ends `SIGNOFF PASS`: zero DRC errors, an LVS match, and no dead zone of the extracted cell's input gm at any corner. The channel, signoff/channel.toml, ends `SIGNOFF OPEN`. It still simulates the conveyor's schematic, because the first extraction of the drawn cell loads its inner nets with 100 to 240 fF of routing and cost the sum, bp and buffer loops their margin. Gain, flatness, offset, CMRR, filter Q, power, function, every phase margin and start-up are met at every corner. Open are THD at 1.62 V (at 10 kHz, at 50 kHz and over mismatch), the Z/X transfer and follower bandwidth rows that the Miller current sets, X output resistance at ff_hot, the cell offset and offset-step rows, the noise stretch row, the crossings at skewed process, and the model and datasheet, which are not built. Each stands in signoff/pending with its best figure and reason.

## Results

Every figure below is from `signoff run signoff/channel.toml` on the schematic of the conveyor (the drawn cell is not yet simulated in the channel), at the commit that carries this table. Mismatch rows are 30 fixed-seed samples at tt (10 for the distortion row).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain at 1 kHz (V/V) | 9.8 to 10.2 | 9.984 | 10.011 | 9.951 | met |
| gain flatness over common mode (%) | at most 4 | 1.06 | 0.45 | 1.94 | met |
| offset, sigma of 30 samples (mV) | at most 3 | 2.71 (worst of 0.1, 0.9, 1.7 V) | | | met |
| CMRR at 1 kHz, worst of 30 samples (dB) | at least 60 | 71.0 | | | met |
| THD at 1.2 Vpp, 10 kHz, 1.62 V (dB) | at most -60 | -56.5 | -64.1 | -50.9 | missed |
| filter Q | 0.672 to 0.742 | 0.709 | 0.698 | 0.716 | met |
| idle power (mW) | at most 1.0 | 0.715 (0.778 with a full-scale 10 kHz tone) | | | met |
| input noise at 10 kHz (nV/rtHz), stretch | at most 40 | 63.1 | | | missed |
| THD against amplitude, model, stretch | | | | | not built |
| function, channel from power-up, 1 kHz (V/V) | 9.8 to 10.2 | 9.984 | 10.013 | 9.954 | met |
| phase margin, instrumentation (deg) | at least 45 | 82.9 | 86.9 | 82.1 | met |
| phase margin, sum follower (deg) | at least 45 | 66.1 | 66.6 | 65.8 | met |
| phase margin, bp follower (deg) | at least 45 | 72.3 | 77.4 | 63.3 | met |
| phase margin, lp follower (deg) | at least 45 | 66.1 | 66.6 | 65.7 | met |
| phase margin, buffer (deg) | at least 45 | 53.5 | 58.1 | 45.3 | met |
| start-up settling (us) | at most 100 | 6.3 | 10.4 | 1.7 | met |
| model -3 dB frequency against transistors (%) | at most 3 | | | | not built |

The project's own rows:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| cell total gm over common mode (%) | at most 15 | 10.3 | 11.1 | 12.7 | met |
| same, extracted cell alone (signoff/ddcc.toml) | at most 15 | 10.6 | 11.2 | 12.6 | met |
| cell k over common mode (%) | at most 2 | 1.06 | 0.46 | 1.95 | met |
| cell k at mid-rail (%) | at most 0.5 | 0.13 | 0.10 | 0.41 | met |
| Z/X ratio at 1 kHz (%) | at most 0.5 | 0.047 | 0.060 | 0.037 | met |
| Z/X magnitude to 300 kHz (%) | at most 0.3 | 1.23 | 2.09 | 0.74 | missed |
| Z/X phase to 300 kHz (deg) | at most 0.5 | 7.84 | 9.98 | 6.22 | missed |
| Z error current, sigma of 30 samples (uA) | at most 0.35 | 0.350 | | | met |
| X output resistance (ohm) | at most 5 | 2.75 | 2.00 | 7.38 | missed |
| X drive (uA) | at least 50 | 450 | 405 | 495 | met |
| cell supply current (uA) | at most 90 | 77.4 | | | met |
| cell offset, sigma of 30 samples (mV) | at most 1.3 | 1.82 | | | missed |
| follower offset step, three sigma of 30 samples (mV) | at most 0.3 | 6.38 | | | missed |
| THD at 50 kHz, 120 mVpp input, 1.62 V (dB) | at most -60 | -49.2 | -54.7 | -43.8 | missed |
| THD at 1.62 V, worst of 10 mismatch samples (dB) | at most -60 | -43.2 | | | missed |
| unity-gain frequency, bp follower (MHz) | at least 10 | 4.88 | 4.87 | 4.90 | missed |
| unity-gain frequency, sum follower (MHz) | at least 10 | 5.12 | 5.10 | 5.06 | missed |
| unity-gain frequency, lp follower (MHz) | at least 10 | 5.86 | 6.04 | 5.81 | missed |
| margin of a 100 ohm VREF source (deg) | at least 45 | 92.8 | 92.7 | 93.0 | met |

![conveyor layout](doc/ddcc_layout.png)

The drawn conveyor (above, from `make plot`) measures 44 400 um2 in signoff/ddcc.toml, twice the area budget of the architecture.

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

The project needs ngspice, Magic, Netgen, the SKY130 PDK under `PDK_ROOT` (sky130A), Python 3 and the sign-off command `signoff`, which judges the design against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list in signoff/pending.

```
export PDK_ROOT=/opt/pdk
make test
```

`make test` (which .ci/run calls) draws the conveyor from layout/ddcc.tcl (`make layout`), runs the tests of the benches' measurements and then `signoff run` on every configuration in signoff/, and prints the open items. `make channel` runs the main job, the whole channel from power-up at the typical corner. `make sim BENCH=gain CORNER=ss_cold` runs one bench at one corner. `make crossings` runs each block's shortest bench at the crossing corners, outside CI.

One whole run of .ci/run in a fresh clone took 9 min 22 s of wall time (64 min of processor time) on this project's 8-core machine, most of it in the mismatch runs and the distortion transients. The figure is a benchmark, not a timed test.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | the cell (ddcc), the bias block and the block levels, hand-written SPICE |
| bench/ | the ngspice testbenches, one per figure group, and their shared sources |
| layout/ | the conveyor's Magic Tcl layout script and the script that draws its picture |
| signoff/ | the sign-off configurations of the channel and of the drawn conveyor, the locked limits and the pending list |
| tests/ | tests of the benches' measurements, stand-in circuits and recorded cases |
| doc/ | architecture, design review, design notes, crossing runs and the layout picture |
