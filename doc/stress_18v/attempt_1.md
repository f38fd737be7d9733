# stress_18v, attempt 1: input inverters three times stronger

Change. XI2 and XI3 of each level shifter at wp=6 wn=3 in place of wp=2 wn=1 (attempt_1.patch). The patch applies to cells/drv.sp of commit fe478df.

Bench, corner and netlist. `start` (wake-up and four pulses from VOUT 1.45 V)
at ff_cold (VDD 1.98 V, VIN 3.6 V, -30 C), the corner of the row's worst
figure, with every block as its schematic (`--schematic`): the change is to
the driver's schematic, which the drawn layout does not carry.

Command, in a worktree of commit fe478df with the patch applied:

    make logic
    patch -p1 < doc/stress_18v/attempt_1.patch
    signoff sim signoff/intapt.toml start --corner ff_cold --schematic --samples 0 --out build/stress

Figure printed:

    row stress_18v, missed on the schematic: 2.05072 V (at most 1.98) at ff_cold

The same command without a patch printed 2.04659 V; its largest pair, in a
second run with each pair's maximum printed, is a level shifter's ind against
inb, across its second stage. The extracted driver at the same corner reads
2.0526 V.

Result. The overshoot grows with the devices: a stronger stage has more gate-drain capacitance for its own input edge to pass. Not kept.
