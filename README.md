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

Every figure is from the transistor-level schematic, since the core is not drawn yet. The table is filled from the sign-off run named below it.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

## Set-up

```
python3 -m pip install pytest matplotlib numpy
make test
```

`make test` is the test command: it runs the unit tests of the measurement code. `make sim` runs the whole VCO at the typical corner and prints its frequency, swing and duty cycle, `make signoff` runs the sign-off, and `make check` runs both the tests and the sign-off. CI (`.ci/run`) installs the packages, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Tools

- ngspice 45 and the SKY130A PDK under `$PDK_ROOT`
- Python 3 with numpy, pytest and matplotlib
- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of `signoff/vco.toml` at the corners and with the mismatch samples of the locked limits, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block; vco.spice connects them |
| benches/ | ngspice testbenches, one a figure group |
| leewayring/ | measurement code that turns the bench waveforms into figures |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs and planted faults |
| doc/ | design notes and the design review |
