# Intapt

Intapt is a SKY130 hard macro: a synchronous buck that supplies the second-stage
drain of a 0.78 GHz LTE handset power amplifier at 0.1 to 1.5 V (average power
tracking), from a 3.0 to 3.6 V battery rail. It runs under peak-current PFM
control. Between pulses the peak and zero-current detectors draw no bias and
the control clock is gated, so the enabled standby current is a few
microamps. The inductor (2.2 uH) and output capacitor (10 uF) are off chip.

## 1. Block diagram

```
 VIN ─┬─────────────────────────────┬──────────────┐
      │  ┌───────┐ PG  ┌─────────┐  │ ┌──────────┐ │
      │  │       ├────►│ pswitch ├─┐└─┤ pkdet    │ │ replica and Vds loop
      │  │  drv  │     └─────────┘ │  │ ──► PK   │◄┼── VREF2
 PON ────►  LS   │                 ├─LX───────────┼─┴─ 2.2 uH ─ VOUT ─┬─ 10 uF ─┬─ 39 ohm
 NON ────►  BBM  │ NG  ┌─────────┐ │  ┌──────────┐                    │         │
      │  │ taper ├────►│ nswitch ├─┘  │ zcd ──►ZC│◄── LX              FB        │
      │  └───────┘     └────┬────┘    └──────────┘                    │        VSS
      │                   PGND        ┌──────────┐                    │
 IBIAS ─► bias ─► NB ────────────────►│ fbcmp    │◄─ FB (/3 inside) ──┘
                                      │ ──► SET  │◄── VREF1
  EN, CLK ─► pfm_ctrl (logic) ◄── SET, PK, ZC;  ──► ACT, BOOST, PON, NON, PKEN, ZCEN
```

When VOUT falls below its target the feedback comparator raises SET, the
logic turns the PMOS on, and the peak detector ends the on-phase at about
250 mA. The NMOS then conducts until the zero-current detector trips. If SET
still holds at that moment the next on-phase starts at once, with no clock in
the path; otherwise both switches stay off and the clock stops.

The pins are listed in the table below.

| pin | range | function |
|---|---|---|
| VIN | 3.0 to 3.6 V | power supply |
| VDD | 1.62 to 1.98 V | control supply |
| VSS, PGND | 0 V | quiet and power grounds |
| LX | -0.7 V to VIN | switch node |
| FB | 0.1 to 1.5 V | output sense, divided by 3 inside |
| VREF1 | 0.500 V | output target / 3 |
| VREF2 | 0.400 V | peak-current threshold |
| IBIAS | 1 uA sunk | bias reference |
| EN, CLK | VDD logic, 32 MHz | enable and control clock |

## 2. Results

Every figure below comes from configuration `signoff/intapt.toml` with the
blocks as schematics (no block is drawn yet). Figures not met are on the
pending list, `signoff/pending`, which CI prints.

RESULTS_TABLE

## 3. Commands

    make sim      # build the logic, then run the whole loop at tt and print its figures
    make check    # the measurement tests, then the whole sign-off run

`make bench BENCH=start CORNER=ss_hot` runs one bench at one corner. CI runs
`.ci/run`, which installs what the project uses and calls `make check`.

The project needs the `signoff` command, the sign-off tool installed on the
design machines. `make check` ends with its verdict, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list. Other tools used: ngspice 45 with d_cosim and Icarus
Verilog, Yosys with its slang front end, Python 3 with NumPy and pytest, and
the SKY130 kit under `$PDK_ROOT`.

## 4. Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `intapt.sp` is the top the benches include |
| rtl/ | `pfm_ctrl.sv`, the control logic |
| flow/ | synthesis script and the generator of the logic's transistor view |
| tb/ | the d_cosim shell around the synthesised netlist |
| benches/ | ngspice benches, `board.sp` (off-chip parts), `measure.py` |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurements; their inputs in `tests/cases/` |
| doc/ | design review table, design failures |
