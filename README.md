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

The design is described in doc/architecture.rst, its review in doc/design_review.rst, and the failures met while designing it in doc/design_notes.rst.

## Results

Every figure below is from `signoff run signoff/channel.toml` on the schematic (no layout is drawn yet), from the run of .ci/run in a fresh clone on 2026-12-24. Mismatch rows are taken at tt. A missed row stands in signoff/pending with its reason.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain at 1 kHz (V/V) | 9.8 to 10.2 | 9.957 | 9.975 | 9.932 | met |
| gain flatness over common mode (%) | at most 4 | 0.31 | 0.87 | 1.03 | met |
| offset, sigma of 30 samples (mV) | at most 3 | 3.80 (worst of 0.1, 0.9, 1.7 V) | | | missed |
| CMRR at 1 kHz, worst of 30 samples (dB) | at least 60 | 70.7 | | | met |
| THD at 1.2 Vpp, 10 kHz, 1.62 V (dB) | at most -60 | -31.7 | -35.1 | -29.8 | missed |
| filter Q | 0.672 to 0.742 | 0.693 | 0.675 | 0.704 | met |
| idle power (mW) | at most 1.0 | 0.678 | | | met |
| input noise at 10 kHz (nV/rtHz), stretch | at most 40 | 82.1 | | | missed |
| THD against amplitude, model, stretch | | | | | not built |
| function, channel from power-up, 1 kHz (V/V) | 9.8 to 10.2 | 9.932 | 9.939 | 9.915 | met |
| phase margin, instrumentation (deg) | at least 45 | 67.8 | 82.2 | 73.1 | met |
| phase margin, sum follower (deg) | at least 45 | 66.5 | 82.3 | 68.8 | met |
| phase margin, bp follower (deg) | at least 45 | 65.7 | 82.0 | 66.2 | met |
| phase margin, lp follower (deg) | at least 45 | 91.8 | 88.6 | 85.0 | met |
| phase margin, buffer (deg) | at least 45 | 65.6 | 79.4 | 56.4 | met |
| start-up settling (us) | at most 100 | 0.52 | 4.02 | 0.0 | met |
| model -3 dB frequency against transistors (%) | at most 3 | | | | not built |

The project's own rows:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| cell total gm over common mode (%) | at most 15 | 8.92 | 10.23 | 8.17 | met |
| cell k over common mode (%) | at most 2 | 0.31 | 0.86 | 1.03 | met |
| cell k at mid-rail (%) | at most 0.5 | 0.11 | 0.10 | 0.36 | met |
| Z/X ratio at 1 kHz (%) | at most 0.5 | 0.32 | 0.38 | 0.30 | met |
| Z/X magnitude to 300 kHz (%) | at most 0.3 | 1.72 | 2.57 | 1.20 | missed |
| Z/X phase to 300 kHz (deg) | at most 0.5 | 8.42 | 10.62 | 6.77 | missed |
| Z error current, sigma of 30 samples (uA) | at most 0.35 | 0.475 | | | missed |
| THD at 50 kHz, 120 mVpp input, 1.62 V (dB) | at most -60 | -36.2 | -43.1 | -32.1 | missed |
| THD at 1.62 V, worst of 10 mismatch samples (dB) | at most -60 | -29.6 | | | missed |
| unity-gain frequency, bp follower (MHz) | at least 10 | 3.72 | 4.67 | 5.06 | missed |
| unity-gain frequency, sum follower (MHz) | at least 10 | 3.80 | 5.06 | 5.19 | missed |
| unity-gain frequency, lp follower (MHz) | at least 10 | 6.02 | 6.29 | 5.91 | missed |

The total input gm of the cell at ss_cold (1.62 V, -40 C) has no dead zone from 0.1 V to 1.52 V common mode: it stays within 10.2 % of its mid-rail value (gm_cm bench, same run).

## Interface

| pin | function |
|---|---|
| INP, INN | bridge outputs, common mode 0.1 V to VDD - 0.1 V |
| VREF | mid-rail reference input, VDD/2 |
| IBIAS | 10 uA bias current into the pin |
| OUT | filtered output, 2 pF ∥ 20 kΩ to VREF at most |
| LP, BP | low-pass and band-pass nodes of the biquad |
| VDD, VSS | supply, 1.62 to 1.98 V |

The ADC must convert OUT against the channel's VREF pin. The signal currents of the gain and filter resistors, the ADC load and two Z outputs return to VREF, so with a 100 Ω reference source the pin moves by about 2 % of OUT, and a converter that uses its own mid-rail sees a gain about 2 % high. Such a converter needs a VREF source below 5 Ω.

## Set-up

The project needs ngspice, the SKY130 PDK under `PDK_ROOT` (sky130A), Python 3 and the sign-off command `signoff`, which judges the design against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list in signoff/pending.

```
export PDK_ROOT=/opt/pdk
make test
```

`make test` (which .ci/run calls) runs the tests of the benches' measurements and then `signoff run` on every configuration in signoff/, and prints the open items. `make channel` runs the main job, the whole channel from power-up at the typical corner. `make sim BENCH=gain CORNER=ss_cold` runs one bench at one corner.

One whole run of .ci/run in a fresh clone took 7 min 30 s of wall time (52 min of processor time) on this project's 8-core machine, most of it in the mismatch runs and the distortion transients. The figure is a benchmark, not a timed test.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | the cell (ddcc), the bias block and the block levels, hand-written SPICE |
| bench/ | the ngspice testbenches, one per figure group, and their shared sources |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the benches' measurements, stand-in circuits and recorded cases |
| doc/ | architecture, design review and design notes |
