<!-- ==========================================================================
     datasheet_template.md  fixed text of the Intapt datasheet
     ========================================================================== -->
# Intapt datasheet

{{generated_note}}

## 1. Description

Intapt is a synchronous buck converter in SKY130, delivered as a hard macro.
It supplies the second-stage drain of a 0.78 GHz LTE handset power amplifier
at 0.1 to 1.5 V (average power tracking) from a 3.0 to 3.6 V battery rail,
with a 1.8 V control supply. The inductor (2.2 uH) and the output capacitor
(10 uF) are placed off chip.

The converter runs under peak-current PFM control. When VOUT falls below three
times VREF1, the feedback comparator raises SET and the control logic turns
the PMOS switch on. The peak detector ends the on-phase at about 250 mA, a
threshold set by VREF2, and the NMOS switch then conducts until the
zero-current detector trips. If SET still holds at that moment, the next
on-phase starts at once, with no clock in the path. Otherwise both switches
stay off and the control clock stops. Between pulses the peak and
zero-current detectors draw no bias, so the enabled standby current is a few
microamps. With EN low every register is reset, both switches are off and the
output floats.

VIN and VDD may come up and go down in either order. A VDD-good detector in
the gate driver holds both switches off, PG at VIN and NG at PGND, while VDD
is below the level at which the driver's level shifters can set their
latches, with margin, as it rises and as it falls.

The headline figures are given in the table below. They come from the run
named in section 4. Each range spans the five corners of section 4.1, unless
its line names fewer.

{{headline_table}}

The block diagram below shows the blocks and the signals between them. The
gate driver (drv) is drawn and is simulated extracted. The other blocks are
schematics with junction areas and wire loads estimated from their
floorplans. The decoupling block holds the VIN-to-PGND loop on the die at
each hand-over.

```
{{block_diagram}}
```

## 2. Pins

The macro's pins are listed in the table below.

{{pin_table}}

## 3. Absolute maximum ratings and operating conditions

### 3.1 Absolute maximum ratings

No overstress run has been made, so no absolute maximum rating is given for
any pin. The only device limit that the design's own rows hold is that no
1.8 V device sees more than 1.98 V across any two terminals, enabled or not.
{{stress_sentence}}

### 3.2 Operating conditions

The macro is specified under the conditions in the table below. The typical
values are those of the tt corner.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| power supply, VIN | 3.0 | 3.3 | 3.6 | V |
| control supply, VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -30 | 27 | 85 | C |
| output voltage, VOUT, into 39 ohm | 0.1 | | 1.5 | V |
| load resistance | | 39 | | ohm |
| inductor, Q 20 at 1 MHz (0.69 ohm series) | | 2.2 | | uH |
| output capacitor, 10 mohm ESR | | 10 | | uF |
| control clock, CLK | | 32 | | MHz |
| bias current sunk at IBIAS | | 1 | | uA |
| VREF1 (output target / 3) | | 0.500 | | V |
| VREF2 (peak-current threshold) | | 0.400 | | V |
| VREF1 and VREF2 source resistance | | | 10 | kohm |

## 4. Electrical characteristics

{{run_sentence}}

### 4.1 Corners

The corners are listed in the table below. Each one moves the process, both
supplies, the temperature and the kit's passive devices together.

{{corner_table}}

The source column of each table names the netlist behind each figure, as the
table below explains.

| source | netlist |
|---|---|
| extracted driver | the whole converter, or the driver block, with the drawn driver extracted (capacitance only) and every other block as a schematic |
| schematic | a block bench with schematics only |
| model | the real-number model, fed by block runs at the same corner |
| logic (Icarus) | the control logic's RTL and gate netlist in Icarus Verilog |
| routed logic (OpenROAD) | the control logic through the kit's OpenROAD flow |

### 4.2 Over corners

The table below gives every row of the macro's configuration at each corner.
A range spans every pulse or edge of the run. A value outside its limit is
set in bold, and a dash marks a corner at which the row is not run. Stretch
rows are printed and gate nothing.

{{macro_table}}

### 4.3 Over mismatch

The rows below run over fixed-seed mismatch samples at the corners named. Each
range spans every sample, and every pulse or edge within it.

{{mismatch_table}}

### 4.4 Drawn driver alone

The drawn driver has its own configuration, with the driver extracted and both
switch arrays and the decoupling as schematics. Its rows are given in the
table below.

{{driver_table}}

## 5. Typical performance curves

The curves below are drawn from the run of section 4, {{run}}, and each
picture names it at its foot.

### 5.1 Efficiency against output voltage

The figure below shows the efficiency into 39 ohm over the output range, from
the model at each corner, with the transistor loop's figure at 1.5 V as a
marker. {{efficiency_note}}

![Efficiency against output voltage](efficiency_curve.png)

### 5.2 Wake-up from 0 V

The figure below shows VOUT from EN rising with the output at 0 V, from the
model at each corner, into 39 ohm. The band is 1.5 V within 3 %, and the
dashed line is the specification's 300 us limit. {{wakeup_note}}

![Wake-up from 0 V](wakeup.png)

### 5.3 Switching cycle

The figure below shows one whole pulse of the transistor loop at tt, with
VOUT at 1.5 V into 39 ohm. {{cycle_note}}

![Switching cycle](switching_cycle.png)

## 6. Figures not met

{{misses_section}}

{{not_measured_section}}

{{parts_section}}

Some block budgets of the design are not met, though no row fails on them.
They are listed in the table below.

{{budget_table}}

## 7. Logic and physical design

The control logic (rtl/pfm_ctrl.sv) is synthesised to sky130_fd_sc_hd cells.
Its self-checking bench runs around the model, its reset test fails on any
unknown output, and one script takes it through the kit's OpenROAD flow,
timed at slow and fast corners with a 5 % derate. Their rows from the run of
section 4 are given in the table below.

{{logic_table}}

The gate driver is the only drawn block (layout/drv.tcl, a Magic script built
from the kit's device generators). {{physical_sentence}} Its layout is shown
below.

![Drawn gate driver]({{layout_png}})

{{layout_note}}
