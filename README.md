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

Every figure is from the transistor-level schematic with estimated wire loads, since the core is not drawn yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| osc_typ: frequency at Vctrl = 0.75 V | 400 to 700 MHz, tt | 473.4 MHz | | | met |
| rail_to_rail: CLK swing at 700 MHz | at least 95 % | 104.2 % | 105.2 % | 103.3 % | met |
| band_low: Vctrl at 400 MHz | at least 0.3 V | 0.724 V | 0.787 V | 0.659 V | met |
| band_high: Vctrl at 700 MHz | at most 1.2 V | 0.844 V | 0.902 V | 0.775 V | met |
| linearity: deviation from the best-fit line | at most 6 % | 1.65 % | 1.63 % | 1.59 % | met |
| duty: CLK duty at 700 MHz | 45 to 55 % | 50.24 % | 51.09 % | 49.94 % | met |
| duty_mismatch: 20 samples at tt | 45 to 55 % | 47.7 to 51.4 % | | | met |
| wakeup: settling after EN at 550 MHz | at most 150 ns | 111.5 ns | 130.1 ns | 121.4 ns | met |
| supply: shift over 1.71 to 1.89 V at 600 MHz | at most 3 % | 0.02 % | 2.54 % | 1.27 % | met |
| loop_pm: replica loop phase margin | at least 60 deg | 75.8 deg | 65.6 deg | 79.7 deg | met |
| bias_start: replica swing after a supply ramp | 360 to 440 mV | 418.2 mV | 422.6 mV | 416.2 mV | met |
| power: at 700 MHz into 100 fF | at most 5 mW, tt | 2.75 mW | | | met |
| powerdown: supply current, EN low | at most 5 uA | 1.11 uA | 0.98 uA | 1.34 uA | met |
| model_agree: model against transistors | at most 3 % | not built | | | open |
| jitter: period jitter at 700 MHz (stretch) | at most 3 ps | not built | | | stretch |

RUN_LINE

Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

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
