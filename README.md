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

The driver is drawn (`layout/drv.tcl` and `layout/drv_vg.tcl`, 125 x 64 um;
`doc/drv_layout.png`) and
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
| VREF1 | 0.500 V, from a source of at most 10 kohm | output target / 3 |
| VREF2 | 0.400 V, from a source of at most 10 kohm | peak-current threshold |
| IBIAS | 1 uA sunk | bias reference |
| EN, CLK | VDD logic, 32 MHz | enable and control clock |

## 2. Results

The datasheet (`doc/datasheet.md`) gives every row of the specification
and of the project at each corner, with its curves; `make datasheet` writes
it from the figures that a sign-off run leaves. The table below was made by
one whole run of `.ci/run` on a clean clone of commit 32413b1 (`signoff run`
of `signoff/drv.toml`, then of `signoff/intapt.toml`). Every figure in it
comes from that run's `signoff/intapt.toml`, at the corner of its column,
with the pins that its label pins (VIN, VDD) and, where the label says so,
its mismatch samples. The logic runs as the synthesised netlist: in d_cosim
for loop, start and lowvout, as kit transistors for standby and pdown. The
second column gives the netlist: "extracted driver" is the whole converter,
or a driver bench, with drv as its drawn and extracted netlist (capacitance,
parallel fingers merged) and every other block as a schematic with junction
areas and floorplan wire loads; "scaled" is that extraction with every
capacitor times the kit's field-oxide factor of the corner (1.19 at ss, 0.81
at ff), which signoff leaves at its nominal value; "schematic" is a block
bench with schematics only; "model" is the real-number model, fed by block
runs at the same corner. A range is the spread over every pulse or edge.
The limits are the specification's (the locked `signoff/intapt.limits.toml`),
except those of the peak from VOUT 0.1 V, of the model's peak, and of every
row from the current at PK on, which are the project's own, for cases of the
design reviews and the crossed corners.

| figure (bench) | run: configuration, netlist | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| VOUT mean, V (loop) | `intapt.toml`, extracted driver | 1.455 to 1.545 | 1.4996 | 1.4996 | 1.4992 | 1.5007 | 1.4999 |
| efficiency, % (loop) | `intapt.toml`, extracted driver | at least 75 | 87.82 | 88.36 | 87.79 | 87.80 | 86.92 |
| stored-energy change, % of load energy (loop) | `intapt.toml`, extracted driver | within 0.5 | -0.001 | -0.003 | -0.002 | -0.188 | 0.035 |
| ripple, mV (loop, stretch) | `intapt.toml`, extracted driver | at most 30 | 6.6 | 6.2 | 5.5 | 8.2 | 7.4 |
| pulses per set (loop) | `intapt.toml`, extracted driver | | 1 | 1 | 1 | 1 | 1 |
| peak current, VOUT 1.45 V, mA (start) | `intapt.toml`, extracted driver | 200 to 300 | 243 to 245 | 228 to 229 | 215 to 217 | 275 to 278 | 266 to 268 |
| peak current, 20 mismatch samples, mA (start) | `intapt.toml`, extracted driver | 200 to 300 | 237 to 252 | | | | |
| wake-up, us (start) | `intapt.toml`, extracted driver | at most 20 | 4.07 | 4.07 | 4.07 | 4.07 | 4.07 |
| dead time pn, ns (start) | `intapt.toml`, extracted driver | 2 to 15 | 8.20 to 8.22 | 9.09 to 9.10 | 13.21 to 13.24 | 4.50 | 7.66 to 7.67 |
| dead time np, ns (start, direct hand-overs) | `intapt.toml`, extracted driver | 2 to 15 | 3.44 | 3.97 | 5.01 to 5.02 | 2.37 | 3.09 to 3.10 |
| off gate's drive while the other switch is on, V (start) | `intapt.toml`, extracted driver | at most 0.3 | 0.159 | 0.121 | 0.139 | 0.166 | 0.192 |
| standby current, uA (standby) | `intapt.toml`, extracted driver | 8 at tt, 15 | 3.30 | 3.03 | 3.10 | 3.68 | 4.73 |
| current from the output into LX, counted where positive, uA (standby) | `intapt.toml`, extracted driver | | 0.003 | -0.001 | 0.062 | -0.002 | 0.303 |
| power-down current, uA (pdown) | `intapt.toml`, extracted driver | 5 at ff_hot | 1.36 | 1.23 | 1.29 | 1.49 | 2.05 |
| gate drive with EN low, mV (pdown: clock running, VIN back without VDD, VDD back) | `intapt.toml`, extracted driver | at most 100 | 0.0005 | 0.0004 | 0.0006 | 0.0004 | 0.0008 |
| output current with EN low, uA (pdown) | `intapt.toml`, extracted driver | at most 1 | 0.002 | 0.003 | 0.060 | 0.012 | 0.287 |
| phase margin, deg (isense) | `intapt.toml`, schematic | at least 45 | 84.6 | 84.6 | 83.4 | 86.5 | 86.7 |
| peak current from VOUT 0.1 V, mA (lowvout) | `intapt.toml`, extracted driver | 200 to 300 | 258 to 261 | 241 to 243 | 231 to 235 | 290 to 293 | 280 to 282 |
| current at PK, 0.88 mA/ns, mA (blk_pkdet) | `intapt.toml`, schematic | 200 to 300 | 244.0 | 231.1 | 218.7 | 273.2 | 263.8 |
| current at PK, 20 samples, 0.60 / 0.88 / 1.52 mA/ns, mA (blk_pkdet) | `intapt.toml`, schematic | 200 to 300 | | | 201.8 to 216.5 / 208.5 to 223.2 / 222.7 to 237.3 | 252.7 to 272.1 / 258.7 to 278.2 / 271.0 to 290.6 | |
| pkdet trip delay, 1.52 mA/ns, ns (blk_pkdet) | `intapt.toml`, schematic | 12 to 25 | 21.56 | 20.75 | 21.43 | 21.14 | 21.49 |
| fbcmp idle current with its divider, uA (blk_fbcmp) | `intapt.toml`, schematic | at most 1.5 | 1.334 | 1.279 | 1.245 | 1.458 | 1.486 |
| PON to PG, VIN 3.6 V, ns (blk_drv) | `intapt.toml`, extracted driver | at most 10 | 5.44 | 5.25 | 6.69 | 4.43 | 5.60 |
| dead time pn / np, VIN 3.6 V, ns (blk_drv) | `intapt.toml`, extracted driver | 2 to 15 | 7.31 / 3.00 | 6.83 / 2.86 | 9.85 / 3.75 | 4.61 / 2.35 | 7.70 / 3.08 |
| PON to PG, VIN 3.0 V, VDD 1.62 V, ns (blk_drv) | `intapt.toml`, extracted driver | at most 10 | 6.60 | 6.27 | 7.98 | 5.33 | 6.83 |
| off gate's drive while the other switch is on, V (blk_drv, VIN at the corner / 3.6 V) | `intapt.toml`, extracted driver | at most 0.3 | 0.166 / 0.180 | 0.135 / 0.159 | 0.157 / 0.184 | 0.171 / 0.171 | 0.195 / 0.195 |
| dead time pn / np, ns (drv_capscale) | `intapt.toml`, scaled | 2 to 15 | 8.23 / 3.42 | 9.60 / 4.13 | 14.01 / 5.25 | 4.29 / 2.24 | 7.27 / 2.92 |
| dead time pn / np, VIN 3.6 V, ns (drv_capscale) | `intapt.toml`, scaled | 2 to 15 | 7.31 / 3.00 | 7.24 / 3.00 | 10.49 / 3.94 | 4.29 / 2.24 | 7.27 / 2.92 |
| PON to PG; VIN 3.6 V; VIN 3.0 V, VDD 1.62 V, ns (drv_capscale) | `intapt.toml`, scaled | at most 10 | 5.91; 5.44; 6.60 | 6.56; 5.51; 6.56 | 8.30; 6.94; 8.30 | 4.28; 4.28; 5.15 | 5.39; 5.39; 6.58 |
| largest gate drive, VDD up and down over 100 us after VIN, each latch set on, mV (blk_drv_novdd) | `intapt.toml`, extracted driver | at most 100 | 0.0018 | 0.0053 | 0.0012 | 0.0105 | 0.0028 |
| VDD-good rising / falling threshold, V (blk_drv_novdd) | `intapt.toml`, extracted driver | rising at most 1.52 | 1.341 / 1.137 | 1.326 / 1.121 | 1.227 / 1.078 | 1.411 / 1.169 | 1.303 / 1.121 |
| falling threshold above the shifters' latch-set VDD, V (blk_drv_novdd) | `intapt.toml`, extracted driver | at least 0.1 | 0.259 | 0.118 | 0.238 | 0.270 | 0.387 |
| driver's VIN pin, VDD good / absent, both off, nA (blk_drv_novdd) | `intapt.toml`, extracted driver | at most 200 | 0.5 / 3.9 | 0.2 / 1.0 | 3.0 / 5.6 | 0.3 / 2.2 | 19.0 / 36.3 |
| VIN droop / overshoot, V; ringing, mV (blk_drv) | `intapt.toml`, extracted driver | 0.35 / 0.45; 50 | 0.13 / 0.21; 9.7 | 0.14 / 0.22; 9.8 | 0.11 / 0.20; 9.0 | 0.16 / 0.23; 9.8 | 0.14 / 0.21; 9.6 |
| zcd ready after ZCEN, ns (blk_zcd; 20 samples at tt) | `intapt.toml`, schematic | at most 31.25 | 12.2 (11.1 to 12.9) | 13.5 | 8.6 | 11.3 | 14.9 |
| 1.8 V device stress, V (start) | `intapt.toml`, extracted driver | at most 1.98 | 1.88 | 1.72 | 1.71 | **2.056** | **2.044** |
| IBIAS pin with EN low, V (pdown) | `intapt.toml`, extracted driver | at most 1.92 | 0.69 | 0.75 | 0.68 | 0.70 | 0.64 |
| efficiency at 1.5 V into 39 ohm, % (model) | `intapt.toml`, model | at least 75 at tt | 88.12 | 88.62 | 88.14 | 87.90 | 87.28 |
| model less loop efficiency, points (goal) | `intapt.toml`, model and extracted driver | within 3 | 0.30 | | | | |
| wake-up from 0 V to within 3 % of 1.5 V, us (model) | `intapt.toml`, model | at most 300 | 145.5 | 157.6 | 168.9 | 126.2 | 131.3 |
| efficiency at 5 mA, 1.5 V, % (model, stretch) | `intapt.toml`, model | at least 70 | 88.10 | 88.62 | 88.13 | 87.88 | 87.26 |
| peak current, mA (model) | `intapt.toml`, model | 200 to 300 at tt | 242.1 | | | | |

The drawn driver (`layout/drv.tcl`, with its VDD-good detector drawn in
`layout/drv_vg.tcl`; 125 x 64 um) alone (`signoff/drv.toml`, blk_drv with
the driver extracted and both arrays and the decoupling as schematics) reads
pn 4.61 to 13.18 ns and np 2.36 to 4.99 ns over the five corners (VIN at
the corner and at 3.6 V), with no DRC error and an LVS match; that
configuration ends `SIGNOFF PASS`. Its PG edges take at most 2.72 ns (ss_hot)
and its NG edges 1.73 ns, against 3 ns; the gate energy is 0.56 nJ a cycle
at tt. With its capacitance scaled to the corner the np dead time's low end
is 2.24 ns (ff_cold) and the pn high end 14.01 ns (ss_hot).

VDD may return, or fail, with VIN present: with each level shifter's latch
set in its switch-on state before VDD rises, neither switch sees more than
11 uV of gate drive while VDD rises over 100 us and falls over 100 us, at
every corner (`blk_drv_novdd`); the shifters set their latches from VDD 0.73
to 1.00 V and the detector lets the go gates act from 1.23 to 1.41 V, and
shuts them again below 1.08 to 1.17 V. It draws 0.05 to 0.33 uA from VDD.
The whole circuit's power-down bench brings VDD back over 10 us with VIN
present and EN low, the logic waking from VDD absent, inside the window of
the locked gate-drive row (under 1 uV at every corner). At the crossed
corners (`make crossed`) the falling threshold stays 0.104 V above the
shifters' latch-set VDD at ss, -30 C and VIN 3.6 V, its narrowest.

The same run printed V(SET), V(PK) and V(ZC) in standby and power-down below
0.1 mV at every corner and no overshoot of the bias line at EN rising
(start). Standby starts from the logic's state after the wake-up, taken from
an Icarus run of the same netlist (`flow/ready_state.py`), and counts the
current that the held output feeds into LX, 0.30 uA at ff_hot (the off
NMOS's leakage to PGND). The efficiency leaves out the logic's own switching
energy, which d_cosim does not model: run as kit transistors
(`blk_logic_energy`, `signoff sim signoff/intapt.toml` at tt, schematic, on
the logic before its reset flops became kit cells), the logic draws 24.3 pJ
a pulse, 12.1 uW or 0.021 % of the output power at the loop's 2 us period.
The run ended `SIGNOFF OPEN` with one project row open (bold above): the
1.8 V stress at the ff corners, out of reach after three recorded attempts
(`doc/stress_18v`, one record each, named in the row's `out_of_reach`).
All four planted faults were caught: R_S at twice its length on `ipk_pkdet`
and, as a second entry, on the model's peak, the zero-current detector's
floating output on `zcd_off_floating`, the cut via in the drawn driver by
the driver's LVS, and the shortened blanking count by the logic bench.

### Model, logic and flow

The real-number model (`model/`) runs the logic's own RTL against a power
stage whose switch resistances, driver delays and dead times, gate energy,
detector thresholds and delays and quiescent currents come from short block
decks run at the same corner, each at the corner's own VIN (`model.*`
figures in the run's log: the PMOS and NMOS read 0.403 and 0.254 ohm at tt
and 0.518 and 0.326 ohm at ss_hot, with straps; pkdet trips at 224.1 mA at
tt with 22.7 and 21.8 ns of delay at 0.6 and 1.5 mA/ns). It reads 0.10 to
0.36 points above the transistor loop at every corner. Left out: the logic's
own switching energy, turn-off overlap and the LX node's charge at each
edge, the bond inductances and the 2 pF across the inductor, the peak
detector's sense current rising with the inductor current, the feedback
divider and the clock pin's current, and the feedback comparator's delay as
a function of overdrive. Its efficiency over the output range at tt reads
38.9, 53.4, 68.1, 75.6, 80.2, 83.3, 85.6 and 88.1 % at 0.1, 0.2, 0.4, 0.6,
0.8, 1.0, 1.2 and 1.5 V into 39 ohm. At the low end the off-phase's mean
current of about 120 mA drops about 0.12 V across the NMOS, the inductor's
resistance and the bond wires (about 1 ohm), as much as VOUT itself. The
wake-up from 0 V charges the output at a mean net 86 to 115 mA (100 at tt).

The logic's bench and reset test (`tb/`, one run) and its flow (`flow/`,
one run) give the figures in the table below, from the same run.

| figure (bench) | run: configuration, netlist | limit | value |
|---|---|---|---|
| failed checks, RTL and gate netlist (logic) | `intapt.toml`, Icarus | 0 | 0 |
| unknown outputs with EN low from power-up, RTL and gate netlist (logic) | `intapt.toml`, Icarus | 0 | 0 |
| routing violations, router and antenna (flow) | `intapt.toml`, routed logic | 0 | 0 |
| setup / hold slack at ss 100 C 1.60 V, ns (flow) | `intapt.toml`, routed logic | at least 0 | 0.640 / 0.240 |
| setup / hold slack at ff -40 C 1.95 V, ns (flow) | `intapt.toml`, routed logic | at least 0 | 2.245 / 0.095 |
| PK or ZC to pon, non, pken, zcen at slow / fast, ns (flow) | `intapt.toml`, routed logic | at most 3 (constraint) | 2.36 / 0.75 |

The bench runs the logic around the model's analog half and checks the
wake-up, pulses from idle, blanking, the direct hand-over after off-phases of
2 to 600 cycles and with ZC at five points about the clock edge on which the
set synchroniser changes, the minimum off-time, both watchdogs, EN falling in
each phase and the clock gate. The direct hand-over takes set from a copy
on the falling clock edge, so a ZC at a rising edge meets a steady term; a
ZC within one clock-to-Q of a falling edge can still shorten the set pulse,
with half a period for the flop to settle. The flow is the kit's stock
OpenROAD flow (sky130hd) with a 5 % derate and one false path, from that
copy to the outputs; both corners are timed with the one parasitics file
that the flow extracts, not with corner-specific RC. The routed block adds
port buffers, a clock tree and a hold-fix cell, which the benches' netlist
(synthesis only) does not have.

### Peak current over mismatch and output voltage

Every matched unit of the peak and zero-current detectors is its own
instance, so each draws its own mismatch. The peak detector's offset,
device by device (`pkdet_offset`, `signoff sim signoff/intapt.toml` at each
corner, schematic): 2.4 mA sigma at ss_hot and 3.5 mA at ff_cold, 1.7 and
1.5 mV at the sense loop's input; the loop's matched sinks and its
common-gate pair give most of it (shares in `cells/pkdet.sp`). Over 20
mismatch samples `blk_pkdet` reads a sample sigma of 3.0 to 3.2 mA at ss_hot
and 4.2 to 4.3 mA at ff_cold over its three slopes (this run); one sample
sits 11 to 12 mA low at both corners, and R_S is set so that it stays
above 200 mA. The whole converter over the same samples, `make mismatch`
(20 samples of start and lowvout at ss_hot and ff_cold with the extracted
driver, on commit fe478df, whose driver and detectors are those of this
run; 120 CPU-minutes, 31 minutes with four jobs), reads 210.1 to 222.7 mA at
ss_hot and 266.6 to 285.9 mA at ff_cold from VOUT 1.45 V (start; sigma of
the sample means 2.8 and 3.9 mA), and 224.6 to 238.7 mA and 279.6 to
298.8 mA from VOUT 0.1 V (lowvout; 2.5 and 3.7 mA). Every pulse of every
sample lies inside 200 to 300 mA, but 5 pulses at ff_cold from VOUT 0.1 V
pass 295 mA, so that run's own rows, held 5 mA inside the window, miss
there (`doc/failures.md`, pkdet 18). That run is outside CI; its rows are
in `benches/mismatch.toml` and its values in `doc/mismatch_values.csv`,
which the datasheet reads.

### Crossed corners

`make crossed` runs the block benches once at the crossings that the
specification's ranges allow (`signoff sim benches/crossed.toml blk_bias
blk_fbcmp blk_fbcmp_pulse blk_zcd blk_pkdet blk_drv blk_drv_novdd isense
--corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,tt_lv_hv`; 9 CPU-minutes,
5 minutes 41 s with two jobs, on the committed design). The bias, the
feedback comparator's idle current, the zero-current detector, the sense
loop's stability, the decoupling, the driver's dead times and delays, the
off gate's drive and the VDD-good detector met every row at all five
crossings. The peak detector's current at PK spans 205.4 mA (ff with
passives high, 0.60 mA/ns) to 294.5 mA (ss with passives low, 1.52 mA/ns);
its trip delay at 1.52 mA/ns reads 20.0 to 22.4 ns (row `pkdet_delay`), and
at 0.60 mA/ns up to 26.1 ns (ss with passives low), over the block budget
(see the table below). From idle the feedback comparator takes 0.55 to
0.77 us for a 1 mV step at the crossings.

### Block budgets not met

Some block budgets are not met, though no row fails on them:

| block budget | budget | measured | run |
|---|---|---|---|
| fbcmp delay from idle, 1 mV step at FB/3 | 0.3 us | 0.51 to 0.79 us at the five corners (0.16 to 0.24 us once BOOST is high); ramp lag 0.97 to 1.28 mV at FB/3, 2.9 to 3.8 mV of extra undershoot at VOUT | blk_fbcmp, BOOST from SET through the logic's own cells, this run |
| fbcmp offset, 3 sigma at FB/3 | 5 mV | 6.3 mV (2.1 mV sigma) | fbcmp_offset, 100 mismatch samples at tt (`signoff sim signoff/intapt.toml fbcmp_offset --corner tt --samples 100`), outside CI |
| pkdet sense current at the peak | 160 uA | 170 uA at ff_cold (VIN pin, with the floor), 177 uA at ss with passives low | blk_pkdet, this run and `make crossed` |
| pkdet trip delay at 0.60 mA/ns | 12 to 25 ns | 20.2 to 25.0 ns at the five corners; 26.1 ns at ss with passives low; up to 26.3 ns over mismatch at ff_cold | blk_pkdet, this run and `make crossed` |
| zcd turn-off current over mismatch | +20 to -10 mA | -18.9 to +15.8 mA at 0.68 mA/ns (sigma 8.8 mA), -1.4 to +32.4 mA at 0.1 mA/ns (sigma 8.7 mA); 3 and 6 of 20 outside | blk_zcd, 20 samples at tt |
| gate drive power | 0.1 mW | 0.28 mW at tt (0.56 nJ a cycle) | blk_drv at tt, at the loop's 500 kHz |

`doc/failures.md` lists these with the other design failures.

### Cost

The clean-clone run of commit 32413b1 took 29 minutes 7 s of wall time on
this machine's 8 cores (`.ci/run`, exit 0) and 215 CPU-minutes (213 user,
2 system, from `times` at the end of `.ci/run`, which counts every process
that it ran); a `make crossed` of 9 CPU-minutes ran beside it for six of
those minutes. `make release` on the same clone, both configurations with
nothing else running, took 32 minutes 35 s, so CI now sits at about
30 minutes with little to spare. Its simulation runs lasted 245 minutes in
all (the sum of each run's wall time, eight at once): loop 84 (14 to 20 a
corner), start 55 (1.8 to 2.3 a run, with its 20 mismatch samples at tt),
standby 37 (6.1 to 8.6 a corner), blk_pkdet 16 (with its 40 samples),
lowvout 14, pdown 10, blk_zcd 8, blk_drv_novdd 6, the model 4 (block runs
included), the flow 3, drv_capscale 3, blk_drv 3, blk_fbcmp 1 and the logic
bench 1; the faults took 64 s. The whole-circuit benches run 40 to 50 %
longer than in the run of commit 9e5d19f (22 minutes 44 s, 168
CPU-minutes): start at tt on schematics takes 121.6 s, 104.3 s without the
VDD-good detector's 36 devices, and 84.8 s with pkdet's and zcd's matched
units drawn with m= as before. Outside CI, `make crossed` takes 9
CPU-minutes, `make mismatch` 120 CPU-minutes (31 minutes with four jobs) and
blk_logic_energy about 27 minutes at tt on a loaded machine.

## 3. Commands

    make sim      # build the logic, then run the whole loop at tt and print its figures
    make check    # the tests, then the whole sign-off run of every configuration
    make release  # the whole sign-off run with the release bars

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
that failed is on the pending list. `make release` runs `signoff run
--release` on both configurations, where nothing may be open but rows
recorded as out of reach: the driver ends `SIGNOFF PASS` and the macro
`SIGNOFF OPEN` with only the 1.8 V stress row open, whose three attempts are
recorded in `doc/stress_18v`. Other tools used: ngspice 45 with d_cosim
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
| layout/ | `drv.tcl`, the Magic script that draws the driver, `drv_vg.tcl`, which draws its VDD-good detector, and the picture script |
| flow/ | synthesis script, the logic's transistor view and its state after the wake-up, the finger merge of the extracted driver, and the OpenROAD flow (`openroad.sh`, `config.mk`, `pfm_ctrl.sdc`) |
| benches/ | ngspice benches, `board.sp` (off-chip parts), `measure.py`, the command benches `pkdet_offset.py` and `drv_capscale.py`, the crossed-corner and mismatch configurations |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | tests of the measurements, the model and the generators; their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | the datasheet and its generator, design review table, design failures, the curves and the driver's layout picture, the mismatch run's values (`mismatch_values.csv`, written by `make mismatch`) and the records of the 1.8 V stress attempts (`stress_18v/`) |
