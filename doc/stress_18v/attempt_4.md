# stress_18v, attempt 4: thick-oxide second and third stages

Change. XI2 and XI3 of each level shifter as thick-oxide inverters (drv_invh) on VDD (attempt_4.patch), so that ind and inr touch no 1.8 V device. The patch applies to cells/drv.sp of commit fe478df.

Bench, corner and netlist. `start` (wake-up and four pulses from VOUT 1.45 V)
at ff_cold (VDD 1.98 V, VIN 3.6 V, -30 C), the corner of the row's worst
figure, with every block as its schematic (`--schematic`): the change is to
the driver's schematic, which the drawn layout does not carry.

Command, in a worktree of commit fe478df with the patch applied:

    make logic
    patch -p1 < doc/stress_18v/attempt_4.patch
    signoff sim signoff/intapt.toml start --corner ff_cold --schematic --samples 0 --out build/stress

Figure printed:

    row stress_18v, missed on the schematic: 2.09256 V (at most 1.98) at ff_cold

The same command without a patch printed 2.04659 V; its largest pair, in a
second run with each pair's maximum printed, is a level shifter's ind against
inb, across its second stage. The extracted driver at the same corner reads
2.0526 V.

Result. The row's monitor still names ind and inr, which under this change are terminals of thick-oxide devices only: its largest pair is now ind against VDD (ind 0.11 V below VSS), found by a second run of the same deck with each pair's maximum printed, so the figure no longer measures 1.8 V stress. The first stage and its output inb stay thin-oxide and are not among the row's pairs, so the change would need the monitor rewritten and the shifters' delay re-run at VDD 1.62 V before it could count. Not kept; the row stays as it is.
