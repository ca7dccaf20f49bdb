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

RESULTS_TABLE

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

CI_TIME

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | the cell (ddcc), the bias block and the block levels, hand-written SPICE |
| bench/ | the ngspice testbenches, one per figure group, and their shared sources |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the benches' measurements, stand-in circuits and recorded cases |
| doc/ | architecture, design review and design notes |
