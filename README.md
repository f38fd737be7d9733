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

The table below was made by one whole run, `signoff run signoff/intapt.toml`
from `.ci/run` on a clean clone, with every block as a schematic (estimated
wire loads, junction areas) and the logic as the synthesised netlist: in
d_cosim for loop and start, as kit transistors for standby and pdown. A range
is the spread over every pulse or edge of the run. The limits are the
specification's, except in the last five rows, which are the project's own
rows for cases of the design review.

| figure (bench) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| VOUT mean, V (loop) | 1.455 to 1.545 | 1.4997 | 1.4995 | 1.4996 | 1.5006 | 1.5001 |
| efficiency, % (loop) | at least 75 | 88.05 | 88.87 | 88.33 | 87.89 | 86.97 |
| stored-energy change, % of load energy (loop) | within 0.5 | 0.067 | 0.012 | -0.073 | -0.006 | 0.072 |
| ripple, mV (loop, stretch) | at most 30 | 6.3 | 5.6 | 5.6 | 7.8 | 7.7 |
| pulses per set (loop) | | 1 | 1 | 1 | 1 | 1 |
| peak current, mA (start) | 200 to 300 | 249 to 250 | 227 to 228 | 218 | 286 to 287 | 280 to 282 |
| peak current, 20 mismatch samples, mA (start) | 200 to 300 | 226 to 277 | | | | |
| wake-up, us (start) | at most 20 | 4.07 | 4.07 | 4.07 | 4.07 | 4.07 |
| dead time pn, ns (start) | 2 to 15 | 6.71 | 7.27 | 9.03 | 3.19 to 3.20 | 4.68 to 4.70 |
| dead time np, ns (start, direct hand-overs) | 2 to 15 | 4.42 | 5.14 | 6.50 | 2.99 | 3.93 |
| standby current, uA (standby) | 8 at tt, 15 | 3.48 | 3.04 | 3.24 | 3.76 | 4.29 |
| power-down current, uA (pdown) | 5 at ff_hot | 1.27 | 1.17 | 1.24 | 1.31 | 1.81 |
| gate drive with EN low, mV (pdown, both phases) | at most 100 | 0.0006 | 0.0005 | 0.0007 | 0.0005 | 0.0009 |
| output current with EN low, uA (pdown) | at most 1 | 0.005 | 0.009 | 0.066 | 0.005 | 0.287 |
| phase margin, deg (isense) | at least 45 | 90.8 | 93.0 | 92.0 | 90.8 | 90.8 |
| peak current at 1.52 mA/ns, mA (blk_pkdet) | 200 to 300 | 246 | 229 | 222 | 278 | 276 |
| dead time pn, VIN 3.6 V, ns (blk_drv_lv) | 2 to 15 | 4.57 | 4.24 | 7.73 | 3.27 | 5.15 |
| dead time np, VIN 3.6 V, ns (blk_drv_lv) | 2 to 15 | 3.82 | 3.69 | 4.79 | 2.95 | 3.89 |
| PON to PG, VIN 3.6 V, ns (blk_drv_lv) | at most 10 | 6.96 | 6.79 | 8.45 | 5.67 | 7.17 |
| IBIAS pin with EN low, V (pdown) | at most 1.92 | 0.69 | 0.75 | 0.68 | 0.70 | 0.64 |

The same run also printed V(SET), V(PK) and V(ZC) in standby and power-down
below 0.1 mV at every corner, and the bias line's overshoot at EN rising
below 0.01 mV (start). It ended `SIGNOFF OPEN`: the model, the logic bench
and the logic's flow are not built yet, and their rows stand on the pending
list with the drawn driver and the planted faults.

Some block budgets are not met yet, though no row fails on them:

| block budget | budget | measured | run |
|---|---|---|---|
| fbcmp offset, 3 sigma at FB/3 | 5 mV | 7.4 mV | 30 mismatch samples of the comparator alone at tt, a deck not kept in the project |
| pkdet sense current at the peak | 150 uA | 159 uA at ff_cold | blk_pkdet |
| peak current over mismatch | 1.5 % offset | 226 to 277 mA | start, 20 samples at tt |
| gate drive power | 0.1 mW | 0.28 mW (0.55 nJ a cycle) | blk_drv at tt, at the loop's 500 kHz |

`doc/failures.md` lists these with the other design failures.

Each bench's CPU time at tt, one thread (`signoff sim`, user time): loop
5.5 min, start 0.7 min (each of its 20 mismatch samples the same), standby
1.7 min, pdown 0.5 min, isense 1 s. The whole of `.ci/run` on a clean
clone (tests and the whole sign-off run) took 61 CPU-minutes, 13 minutes on
8 cores.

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
