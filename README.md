# Furca

Furca digitises the photocurrent of an ambient-light and proximity sensor on SKY130. It is a
second-order, single-bit continuous-time delta-sigma modulator with a full scale of 1 uA, clocked at
8 MHz with an oversampling ratio of 64, so its signal band is 62.5 kHz. It wakes from power-down,
trims its first integrator's coefficient against a reference ramp and raises a valid flag within
12 us, so that the chip can duty-cycle it between frames.

The comparator is a StrongARM latch that decides at the rising clock edge. A latch that is
transparent while the clock is low passes the decision to the DAC switch drivers at the falling edge,
half a period later, so the edge of the NRZ feedback DAC follows the clock and never the comparator's
input-dependent regeneration time. A direct DAC path into the comparator's input node compensates the
added half period of loop delay.

```
              resonator (inverter, T-network, 125 MOhm)
        +----------------------<--------------------------+
        |                                                 |
 iin -->+-- integrator 1 --y1-- R2 --+-- integrator 2 --y2-+-- R3 --+-- cmp --> comparator --> retiming --> bit
 (photo-  C1 bank, 2.5 pF            |   C2 bank, 1 pF              |         (rising edge)    (falling edge)
 diode)   ^                          ^                              ^                               |
          | main DAC 1 uA            | DAC2 +-0.8 uA                | direct DAC +-0.5 uA           |
          +--------------------------+------------------------------+------------<------------------+
```

The control logic (SystemVerilog) synchronises enable, waits for the bias, runs a 4-bit successive
approximation of the shared trim code of both capacitor banks, releases the integrators and decimates
the bit stream with a sinc-squared filter by 64 into a 13-bit word.

## Results

Every figure below is from a schematic simulation in ngspice of the whole circuit or of the block
named, with the kit's models, and names the `signoff sim` run that made it. The comparator core is
not drawn yet, so no figure is from an extracted layout, and the real-number model is not built yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| 128-cycle sinc2 word at 500 nA, error from half of full scale | 0.20% | 2% | `wake`, tt, schematic |
| enable to valid | 9.88 us | 12 us | `wake`, tt, schematic |
| active power | 0.83 mW | 1.6 mW | `wake`, tt, schematic |
| power-down supply current, clock running | 1.25 uA | 2 uA | `powerdown`, fast at 85 C, schematic |

The list of rows that are not met yet, with their figures and reasons, is `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command of this machine, which runs the benches at every
corner and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog, Tcl and the
sky130A kit under `PDK_ROOT`.

## Use

Simulate the whole modulator converting 125 nA and 875 nA at the typical corner:

    make sim

Run the tests of the project's own measurement scripts:

    make test

| Target | What it does |
|---|---|
| `make logic` | compiles the control logic for ngspice's d_cosim (`build/furca_logic`) |
| `make sim` | the whole modulator on transistors, converting 125 nA and 875 nA (bench `transfer`) |
| `make wake` | pulses enable and converts 500 nA to the first word (bench `wake`) |
| `make test` | pytest on the measurement scripts |
| `make signoff` | `signoff run signoff/furca.toml`, every bench at every corner |

`CORNER=slow make wake` runs a bench at another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block |
| `rtl/` | control logic and decimator, and the wrapper for d_cosim |
| `benches/` | ngspice decks, one per bench |
| `scripts/` | the coefficient bench and its ngspice runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
