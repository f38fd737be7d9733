# Intapt

Intapt is a SKY130 hard macro: a synchronous buck that supplies the second-stage
drain of a 0.78 GHz LTE handset power amplifier at 0.1 to 1.5 V (average power
tracking), from a 3.0 to 3.6 V battery rail. It runs under peak-current PFM
control. Between pulses the peak and zero-current detectors draw no bias and
the control clock is gated, so the enabled standby current is a few
microamps. The inductor (2.2 uH) and output capacitor (10 uF) are off chip.

## 1. Block diagram

```
 VIN ─┬──────────┬──────────────────┬──────────────┐
      │        decap (300 pF, 1 ohm) │ ┌──────────┐ │
      │  ┌───────┐ PG  ┌─────────┐  │ │          │ │
      │  │ VDDok ├────►│ pswitch ├─┐└─┤ pkdet    │ │ replica and Vds loop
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
the path; otherwise both switches stay off and the clock stops. The decap
block holds the VIN-to-PGND loop on the die at each hand-over.

VIN and VDD may come up, and go down, in either order. A VDD-good detector
inside the driver (VDDok above) holds both switch gates off, PG at VIN and NG
at PGND, until VDD has passed the level at which the level shifters can set
their latches, with margin, and again once VDD falls back below it; with VDD
absent the driver's weak pulls do the same. It draws nothing from VIN but
leakage. With EN low both switches stay off throughout.

The driver is drawn (`layout/drv.tcl`, 96 x 64 um; `doc/drv_layout.png`) and
is simulated extracted in every bench that contains it; the other blocks are
schematics with junction areas and wire loads estimated from stated
floorplans.

The pins are listed in the table below.

| pin | range | function |
|---|---|---|
| VIN | 3.0 to 3.6 V | power supply, before or after VDD |
| VDD | 1.62 to 1.98 V | control supply; both switches are held off until it is good |
| VSS, PGND | 0 V | quiet and power grounds |
| LX | -0.7 V to VIN | switch node |
| FB | 0.1 to 1.5 V | output sense, divided by 3 inside |
| VREF1 | 0.500 V | output target / 3 |
| VREF2 | 0.400 V | peak-current threshold |
| IBIAS | 1 uA sunk | bias reference |
| EN, CLK | VDD logic, 32 MHz | enable and control clock |

## 2. Results

The datasheet (`doc/datasheet.md`) gives every row of the specification
and of the project at each corner, with its curves; `make datasheet` writes
it from the figures that a sign-off run leaves. The table below was made by
one whole run of `.ci/run` on a clean clone of commit 9e5d19f (`signoff run`
of `signoff/drv.toml`, then of `signoff/intapt.toml`). Every figure in it
comes from that run's `signoff/intapt.toml`, at the corner of its column,
with the pins that its label pins (VIN, VDD) and, where the label says so,
its mismatch samples. The logic runs as the synthesised netlist: in d_cosim
for loop, start and lowvout, as kit transistors for standby and pdown. The
second column gives the netlist: "extracted driver" is the whole converter,
or blk_drv, with drv as its drawn and extracted netlist (capacitance,
parallel fingers merged) and every other block as a schematic with junction
areas and floorplan wire loads; "schematic" is a block bench with schematics
only; "model" is the real-number model, fed by block runs at the same
corner. A range is the spread over every pulse or edge. The limits are the
specification's (the locked `signoff/intapt.limits.toml`), except those of
the peak from VOUT 0.1 V, of the model's peak, and of every row from the
current at PK on, which are the project's own, for cases of the design
reviews and the crossed corners.

| figure (bench) | run: configuration, netlist | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| VOUT mean, V (loop) | `intapt.toml`, extracted driver | 1.455 to 1.545 | 1.4996 | 1.4996 | 1.4994 | 1.5005 | 1.4998 |
| efficiency, % (loop) | `intapt.toml`, extracted driver | at least 75 | 87.89 | 88.46 | 88.00 | 87.79 | 87.08 |
| stored-energy change, % of load energy (loop) | `intapt.toml`, extracted driver | within 0.5 | 0.006 | -0.008 | -0.160 | 0.020 | 0.052 |
| ripple, mV (loop, stretch) | `intapt.toml`, extracted driver | at most 30 | 6.3 | 6.0 | 5.4 | 7.6 | 6.9 |
| pulses per set (loop) | `intapt.toml`, extracted driver | | 1 | 1 | 1 | 1 | 1 |
| peak current, VOUT 1.45 V, mA (start) | `intapt.toml`, extracted driver | 200 to 300 | 238 to 241 | 224 to 225 | 211 to 212 | 270 to 271 | 261 to 263 |
| peak current, 20 mismatch samples, mA (start) | `intapt.toml`, extracted driver | 200 to 300 | 233 to 247 | | | | |
| wake-up, us (start) | `intapt.toml`, extracted driver | at most 20 | 4.07 | 4.07 | 4.07 | 4.07 | 4.07 |
| dead time pn, ns (start) | `intapt.toml`, extracted driver | 2 to 15 | 8.07 to 8.09 | 8.97 to 8.99 | 13.07 to 13.08 | 4.44 | 7.53 to 7.54 |
| dead time np, ns (start, direct hand-overs) | `intapt.toml`, extracted driver | 2 to 15 | 3.45 | 4.02 | 5.07 to 5.08 | 2.34 | 3.07 to 3.08 |
| standby current, uA (standby) | `intapt.toml`, extracted driver | 8 at tt, 15 | 3.20 | 2.97 | 2.99 | 3.50 | 4.28 |
| power-down current, uA (pdown) | `intapt.toml`, extracted driver | 5 at ff_hot | 1.27 | 1.17 | 1.24 | 1.31 | 1.90 |
| gate drive with EN low, mV (pdown, both phases) | `intapt.toml`, extracted driver | at most 100 | 0.0006 | 0.0005 | 0.0007 | 0.0005 | 0.0009 |
| output current with EN low, uA (pdown) | `intapt.toml`, extracted driver | at most 1 | 0.002 | 0.003 | 0.060 | 0.012 | 0.287 |
| phase margin, deg (isense) | `intapt.toml`, schematic | at least 45 | 84.7 | 85.1 | 83.7 | 89.0 | 87.0 |
| peak current from VOUT 0.1 V, mA (lowvout) | `intapt.toml`, extracted driver | 200 to 300 | 256 to 258 | 238 to 240 | 230 to 231 | 284 to 286 | 278 to 279 |
| current at PK, 0.88 mA/ns, mA (blk_pkdet) | `intapt.toml`, schematic | 200 to 300 | 239.5 | 227.6 | 216.1 | 266.4 | 257.2 |
| current at PK, 20 samples, 0.60 / 0.88 / 1.52 mA/ns, mA (blk_pkdet) | `intapt.toml`, schematic | 200 to 300 | | | 205.0 to 211.6 / 212.2 to 218.8 / 229.5 to 235.5 | 254.2 to 262.7 / 260.8 to 269.3 / 273.6 to 281.8 | |
| pkdet trip delay, 1.52 mA/ns, ns (blk_pkdet) | `intapt.toml`, schematic | at most 25 at ss_cold | | 23.0 | | | |
| PON to PG, VIN 3.6 V, ns (blk_drv) | `intapt.toml`, extracted driver | at most 10 | 6.29 | 6.04 | 7.63 | 5.17 | 6.53 |
| dead time pn / np, VIN 3.6 V, ns (blk_drv) | `intapt.toml`, extracted driver | 2 to 15 | 7.17 / 2.98 | 6.71 / 2.86 | 9.70 / 3.75 | 4.53 / 2.33 | 7.54 / 3.06 |
| PON to PG, VIN 3.0 V, VDD 1.62 V, ns (blk_drv) | `intapt.toml`, extracted driver | at most 10 | 7.48 | 7.11 | 9.04 | 6.11 | 7.81 |
| VIN droop / overshoot, V; ringing, mV (blk_drv) | `intapt.toml`, extracted driver | 0.35 / 0.45; 50 | 0.13 / 0.21; 9.6 | 0.13 / 0.21; 9.7 | 0.11 / 0.20; 9.1 | 0.16 / 0.23; 10.5 | 0.13 / 0.21; 9.6 |
| zcd ready after ZCEN, ns (blk_zcd; 20 samples at tt) | `intapt.toml`, schematic | at most 31.25 | 12.2 (11.2 to 13.5) | 13.5 | 8.6 | 11.3 | 14.9 |
| 1.8 V device stress, V (start) | `intapt.toml`, extracted driver | at most 1.98 | 1.89 | 1.72 | 1.71 | **2.055** | **2.043** |
| IBIAS pin with EN low, V (pdown) | `intapt.toml`, extracted driver | at most 1.92 | 0.68 | 0.74 | 0.66 | 0.70 | 0.62 |
| efficiency at 1.5 V into 39 ohm, % (model) | `intapt.toml`, model | at least 75 at tt | 88.31 | 88.77 | 88.33 | 88.14 | 87.52 |
| model less loop efficiency, points (goal) | `intapt.toml`, model and extracted driver | within 3 | 0.42 | | | | |
| wake-up from 0 V to within 3 % of 1.5 V, us (model) | `intapt.toml`, model | at most 300 | 147.6 | 159.7 | 170.8 | 129.3 | 134.2 |
| efficiency at 5 mA, 1.5 V, % (model, stretch) | `intapt.toml`, model | at least 70 | 88.25 | 88.76 | 88.26 | 88.09 | 87.47 |
| peak current, mA (model) | `intapt.toml`, model | 200 to 300 at tt | 237.9 | 223.2 | 210.4 | 268.0 | 259.6 |

The drawn driver alone (`signoff/drv.toml`, blk_drv with the driver extracted
and both arrays and the decoupling as schematics) reads pn 4.53 to 13.00 ns
and np 2.33 to 5.03 ns over the five corners (VIN at the corner and at
3.6 V), with no DRC error and an LVS match; that configuration ends
`SIGNOFF PASS`. The np dead time's low end, 2.33 ns at ff_cold with VIN
3.6 V, and PON to PG at ss_hot with VIN 3.0 V, 9.04 ns, are the two ends
between which the NG sense's pull-up is sized (`cells/drv.sp`).

The same run printed V(SET), V(PK) and V(ZC) in standby and power-down below
0.1 mV at every corner and the bias line's overshoot at EN rising below
0.01 mV (start). Standby starts from the logic's state after the wake-up,
taken from an Icarus run of the same netlist (`flow/ready_state.py`); at tt
and ff_cold it reads what the full 4 us wake-up on transistors read in the
clean-clone run of commit 8aeda02 (3.199 and 3.496 uA against 3.198 and
3.499 uA; doc/failures.md, whole circuit 14). The efficiency leaves out the logic's own switching energy,
which d_cosim does not model: run as kit transistors (`blk_logic_energy`,
`signoff sim signoff/intapt.toml` at tt, schematic, on the logic before
its reset flops became kit cells), the logic draws 24.3 pJ a pulse,
12.1 uW or 0.021 % of the output power at the loop's 2 us period. With the
floorplan's straps (pswitch 36 mohm, nswitch 29 mohm against 40 and 20
before) the efficiency at tt moved from 88.05 % (the first circuit) to
87.89 %; the straps, the decoupling's damping resistor, the drawn driver
and both detectors changed together, and the strap change alone is worth
about 0.05 points by I2R arithmetic. The run ended `SIGNOFF OPEN` with one
project row open (bold above): the 1.8 V stress at the ff corners, out of
reach after three attempts. `signoff/pending` gives the reason and
`doc/failures.md` the analysis. All four planted faults were caught: R_S at
twice its length on `ipk_pkdet` (136 to 157 mA) and, as a second entry, on
the model's peak (148 mA at tt), the zero-current detector's floating
output on `zcd_off_floating`, the cut via in the drawn driver by the
driver's LVS, and the shortened blanking count by the logic bench (36
failed checks).

### Model, logic and flow

The real-number model (`model/`) runs the logic's own RTL against a power
stage whose switch resistances, driver delays and dead times, gate energy,
detector thresholds and delays and quiescent currents come from short block
decks run at the same corner (`model.*` figures in the run's log: at tt the
PMOS and NMOS read 0.403 and 0.254 ohm, and pkdet trips at 213.8 mA with
31.5 ns and 26.5 ns of delay at 0.6 and 1.5 mA/ns). It reads 0.31 to 0.44
points above the transistor loop at every corner. Left out: the logic's own
switching energy, turn-off overlap and the LX node's charge at each edge,
the bond inductances and the 2 pF across the inductor, the peak detector's
sense current rising with the inductor current, the feedback divider and
the clock pin's current, and the feedback comparator's delay as a function
of overdrive. Its efficiency over the output range at tt reads
39.1, 53.6, 68.3, 75.8, 80.4, 83.5, 85.8 and 88.3 % at 0.1, 0.2, 0.4, 0.6,
0.8, 1.0, 1.2 and 1.5 V into 39 ohm. At the low end the off-phase's mean
current of about 120 mA drops about 0.12 V across the NMOS, the inductor's
resistance and the bond wires (about 1 ohm), as much as VOUT itself. The wake-up from 0 V charges the output at a mean net 85 to
113 mA (98.6 at tt).

The logic's bench and reset test (`tb/`, one run) and its flow (`flow/`,
one run) give the figures in the table below, from the same run.

| figure (bench) | run: configuration, netlist | limit | value |
|---|---|---|---|
| failed checks, RTL and gate netlist (logic) | `intapt.toml`, Icarus | 0 | 0 |
| unknown outputs with EN low from power-up, RTL and gate netlist (logic) | `intapt.toml`, Icarus | 0 | 0 |
| routing violations, router and antenna (flow) | `intapt.toml`, routed logic | 0 | 0 |
| setup / hold slack at ss 100 C 1.60 V, ns (flow) | `intapt.toml`, routed logic | at least 0 | 0.673 / 0.540 |
| setup / hold slack at ff -40 C 1.95 V, ns (flow) | `intapt.toml`, routed logic | at least 0 | 2.260 / 0.163 |
| PK or ZC to pon, non, pken, zcen at slow / fast, ns (flow) | `intapt.toml`, routed logic | at most 3 (constraint) | 2.33 / 0.74 |

The bench runs the logic around the model's analog half and checks the
wake-up, pulses from idle, blanking, the direct hand-over after off-phases of
2 to 600 cycles, the minimum off-time, both watchdogs, EN falling in each
phase and the clock gate. The flow is the kit's stock OpenROAD flow
(sky130hd) with a 5 % derate; both corners are timed with the one
parasitics file that the flow extracts, not with corner-specific RC. The
routed block adds port buffers, a clock tree of three clkbuf_8 and one
hold-fix delay cell, which the benches' netlist (synthesis only) does not
have.

### Peak current over mismatch and output voltage

The peak detector's offset, device by device (`pkdet_offset`, `signoff sim
signoff/intapt.toml` at each corner, schematic): 2.3 mA sigma at ss_hot and 3.4 mA at ff_cold, 1.5 mV at the
sense loop's input; the loop's matched sinks and its common-gate pair give
most of it (shares in `cells/pkdet.sp`). Over 20 mismatch samples `blk_pkdet`
reads a sample sigma of 1.85 to 1.87 mA at ss_hot and 2.55 to 2.57 mA at
ff_cold over its three slopes (this run). The
whole converter over the same samples, `make mismatch` (20 samples of start
and lowvout at ss_hot and ff_cold with the extracted driver, 173 CPU-minutes,
46 minutes with four jobs), reads 206.6 to 219.2 mA at ss_hot and 262.0 to
277.1 mA at ff_cold from VOUT 1.45 V (start; sigma of the sample means 2.4
and 3.6 mA), and 226.0 to 237.5 mA and 277.1 to 293.4 mA from VOUT 0.1 V
(lowvout; 2.0 and 3.4 mA): every pulse of every sample lies inside 205 to
295 mA, the window with 5 mA to spare. That run is outside CI; its rows are
in `benches/mismatch.toml`.

### Crossed corners

`make crossed` runs the block benches once at the crossings that the
specification's ranges allow (`signoff sim benches/crossed.toml blk_bias
blk_fbcmp blk_fbcmp_pulse blk_zcd blk_pkdet blk_drv isense --corner
ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,tt_lv_hv`; 5.3 CPU-minutes, 1
minute 54 s with three jobs, on the driver as committed). The bias, the
feedback comparator, the zero-current detector, the sense loop's stability
and the decoupling met every row and block budget at all five crossings.
The peak detector's current at PK spans 202 mA (ff with passives high,
0.60 mA/ns) to 287 mA (ss with passives low, 1.52 mA/ns); before its
comparator pair was made low-Vt it tripped at 304 mA there, because the pair
left its tail source 43 mV at VDD 1.62 V and -30 C. The project row
`pkdet_delay_ss_cold` holds that comparator's delay at ss_cold; at the
crossings it reads 23.3 to 28.9 ns (ff with passives high), over the 25 ns
block budget at two of them (see the table below). PON to PG at VIN 3.0 V
and VDD 1.62 V read 10.27 ns (ff_hot_lv) and 10.28 ns (ff_rc_high) before
the NG sense's pull-up was made 1.7 times stronger, and 7.10 to 7.83 ns
after (row `drv_delay_vin_low`, now met at every corner).

### Block budgets not met

Some block budgets are not met, though no row fails on them:

| block budget | budget | measured | run |
|---|---|---|---|
| fbcmp offset, 3 sigma at FB/3 | 5 mV | 7.4 mV | 30 mismatch samples of the comparator alone at tt, a deck not kept in the project |
| pkdet sense current at the peak | 160 uA | 170 uA at ff_cold (VIN pin, with the floor) | blk_pkdet |
| pkdet trip delay | 12 to 25 ns | 23 to 28 ns | blk_pkdet, five corners |
| zcd turn-off current over mismatch | +20 to -10 mA | -37 to +27 mA at 0.68 mA/ns (sigma 18 mA) | blk_zcd, 20 samples at tt |
| gate drive power | 0.1 mW | 0.27 mW at tt (0.55 nJ a cycle) | blk_drv at tt, at the loop's 500 kHz |

`doc/failures.md` lists these with the other design failures.

### Cost

The clean-clone run of commit 9e5d19f took 22 minutes 44 s of wall time on
this machine's 8 cores (`.ci/run`, exit 0) and 168 CPU-minutes (166 user,
2 system, from `times` at the end of `.ci/run`, which counts every process
that it ran). Its simulation runs lasted 164 minutes in all (the sum of each
run's wall time, with up to eight running at once): loop 56 (10.0 to 13.1 a
corner), start 37 (1.1 to 1.8 a run, with its 20 mismatch samples at tt),
standby 34 (5.7 to 7.4 a corner), blk_pkdet 10 (with its 40 samples),
lowvout 8, pdown 6.5, blk_zcd 4, the model 4 (0.7 to 0.9 a corner, block
runs included), the flow 3, blk_drv 1.4 and the logic bench 0.7; the faults
took 62 s. Two earlier clean-clone runs, of commits 84550fe and e200775,
gave the same figures in 20 minutes 26 s (153 CPU-minutes) and 21 minutes
49 s (164 CPU-minutes). Outside CI, blk_logic_energy takes about
27 minutes at tt on a loaded machine, `make crossed` 5.3 CPU-minutes and
`make mismatch` 173 CPU-minutes.

## 3. Commands

    make sim      # build the logic, then run the whole loop at tt and print its figures
    make check    # the tests, then the whole sign-off run of every configuration

`make bench BENCH=start CORNER=ss_hot` runs one bench at one corner
(`BENCH=model`, `logic` or `flow` for the model, the logic bench and reset
test, and the logic's OpenROAD flow). CI runs `.ci/run`, which installs what
the project uses, calls `make check` and then `make datasheet`, which writes
`doc/datasheet.md` and its curves from the figures that the sign-off run
left in `build/signoff`. Outside CI, `make crossed` runs the block benches at
the crossed corners (`benches/crossed.toml`), `make mismatch` the whole
converter's peak current over 20 mismatch samples at ss_hot and ff_cold
(`benches/mismatch.toml`), `make layout` builds the drawn driver and its
merged extracted netlist, and `make png` its picture.

The project needs the `signoff` command, the sign-off tool installed on the
design machines. `make check` runs `signoff run` on `signoff/drv.toml` and
then on `signoff/intapt.toml`, and ends with the macro's verdict; only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list. Other tools used: ngspice 45 with d_cosim
and Icarus Verilog, Yosys with its slang front end, OpenROAD-flow-scripts
(`$FLOW_HOME`) with OpenROAD, Magic, Netgen and KLayout, Python 3 with NumPy,
Matplotlib and pytest, and the SKY130 kit under `$PDK_ROOT`.

## 4. Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `intapt.sp` is the top the benches include |
| rtl/ | `pfm_ctrl.sv`, the control logic |
| model/ | the real-number model (`intapt_analog.sv`, `intapt_model.sv`), its block decks and its command bench `run_model.py` |
| tb/ | the d_cosim shell, the logic bench and reset test, and their command bench `run_logic.py` |
| layout/ | `drv.tcl`, the Magic script that draws the driver, and its picture script |
| flow/ | synthesis script, the logic's transistor view and its state after the wake-up, the finger merge of the extracted driver, and the OpenROAD flow (`openroad.sh`, `config.mk`, `pfm_ctrl.sdc`) |
| benches/ | ngspice benches, `board.sp` (off-chip parts), `measure.py`, `pkdet_offset.py`, the crossed-corner and mismatch configurations |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | tests of the measurements, the model and the generators; their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | the datasheet and its generator, design review table, design failures, the curves and the driver's layout picture |
