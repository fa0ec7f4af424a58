# leewayring

leewayring is a linear-tuning differential ring VCO on SKY130 for the clock PLL of a processor tile. It covers 400 to 700 MHz from a 0.3 to 1.2 V control voltage at every corner of a 1.71 to 1.89 V supply and -40 to 85 C, wakes from power-down within 150 ns, and drives a rail-to-rail clock into 100 fF. Four NMOS differential-pair delay cells with triode PMOS loads form the ring, crossed once. A replica half-cell and a single-stage OTA hold every cell's swing at 0.4 V below VDD, so the stage delay is set by the tail current, and a source-degenerated NMOS converter makes that current linear in the control voltage. The ring carries the four-stage CMOS ring of "A Highly Linear Voltage Controlled Oscillator with Low Power Dissipation" (M.S. thesis, University of Texas at Arlington, 2011) to SKY130, with a CMOS clock driver in place of its 50 ohm buffer.

```
 VCTRL ──►┌──────────┐ VBN ┌──────────────────────────────────────┐
          │  tuning  ├────►│ core                                 │
 EN ──┬──►└──────────┘     │  replica_bias ── VOTA = VBP ──┐      │
      │        ▲ floor     │  (replica half-cell, OTA)     ▼      │
 VREF ┼────────┼──────────►│  ring: 4 x delay_cell, crossed once  │
      │   ┌──────────┐     └───────────────────┬──────────────────┘
      ├──►│  enable  │─ clamps, start pulse ───┤ stage outputs
      │   └──────────┘                  ┌──────▼───────┐
      └────────────────────────────────►│ clock_buffer ├──► CLK (100 fF)
                                        └──────────────┘
```

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VCTRL | analog in | control voltage, 0.3 to 1.2 V, gate load only |
| VREF | analog in | swing reference, VDD - 0.4 V, gate load only |
| EN | CMOS in | high runs the VCO, low powers it down |
| CLK | CMOS out | rail-to-rail clock into 100 fF, low while EN is low |

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 70dcd63 of 2026-12-25, which ran `signoff run signoff/vco.toml` and `signoff run signoff/core.toml`. Every whole-VCO figure is simulated with the core (ring and replica bias) as its drawn layout, extracted by Magic with its device fingers merged, and with tuning, enable and the clock buffer as their schematics. The sign-off table calls such figures "schematic" because those three blocks are. The model rows are not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| osc_typ: frequency at Vctrl = 0.75 V | 400 to 700 MHz, tt | 467.1 MHz |  |  | met |
| rail_to_rail: CLK swing at 700 MHz | at least 95 % | 103.5 % | 104.7 % | 102.6 % | met |
| band_low: Vctrl at 400 MHz | at least 0.3 V | 0.719 V | 0.794 V | 0.648 V | met |
| band_high: Vctrl at 700 MHz | at most 1.2 V | 0.876 V | 0.949 V | 0.802 V | met |
| linearity: deviation from the best-fit line | at most 6 % | 1.86 % | 1.98 % | 1.66 % | met |
| duty: worst CLK cycle at 700 MHz | 45 to 55 % | 50.19 % | 50.96 % | 49.52 % | met |
| duty_mismatch: 20 samples at tt | 45 to 55 % | 49.27 to 53.49 % | | | met |
| wakeup: settling after EN at 550 MHz | at most 150 ns | 51.9 ns | 42.1 ns | 65.9 ns | met |
| supply: shift over 1.71 to 1.89 V at 600 MHz | at most 3 % | 1.20 % | 0.53 % | 2.04 % | met |
| loop_pm: replica loop phase margin | at least 60 deg | 79.8 deg | 66.9 deg | 84.0 deg | met |
| bias_start: replica swing after a supply ramp | 360 to 440 mV | 411.6 mV | 414.2 mV | 415.5 mV | met |
| power: at 700 MHz into 100 fF | at most 5 mW, tt | 3.36 mW |  |  | met |
| powerdown: supply current, EN low | at most 5 uA | 1.14 uA | 1.09 uA | 1.45 uA | met |
| core_band_top: f at Vctrl = 1.2 V (signoff/core.toml) | at least 700 MHz | 1043 MHz | 862 MHz | 1243 MHz | met |
| model_agree: model against transistors | at most 3 % | not built | | | open |
| jitter: period jitter at 700 MHz (stretch) | at most 3 ps | not built | | | stretch |

The crossings beyond the three corners and the mismatch run are in `doc/design_review.rst`. Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

## Set-up

On a fresh machine with ngspice, the SKY130A PDK, KLayout's Python module (`$PYTHON_EXE`) and `signoff`, two commands run the VCO and its tests. Each installs the Python packages it imports.

```
make sim    # draws and extracts the core, then runs the whole VCO at the typical corner
make test   # runs the unit tests of the measurement code and the finger merge
```

`make signoff` runs the whole sign-off (`signoff/vco.toml` and `signoff/core.toml`), and `make crossings` runs the block benches and wakeup at the corners beyond the sign-off three. CI (`.ci/run`) installs what it uses, runs `make build` and `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Tools

- ngspice 45 and the SKY130A PDK under `$PDK_ROOT`
- Python 3 with numpy, pytest and matplotlib
- KLayout's Python module, which draws the core (`layout/core.py`)
- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of `signoff/vco.toml` at the corners and with the mismatch samples of the locked limits, checks the drawn core with DRC, LVS and extraction in `signoff/core.toml`, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block; vco.spice connects them |
| layout/ | the klayout.db script that draws the core, its picture, and the finger merge of its extraction |
| benches/ | ngspice testbenches, one a figure group |
| leewayring/ | measurement code that turns the bench waveforms into figures |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs and planted faults |
| doc/ | design notes, the design review and the layout picture |
