# stress_18v, attempt 2: about 10 ff more on each input node

Change. A kit MIM of 2.25 x 2.25 um (about 10 fF) from each of ind and inr to VSS in each level shifter (attempt_2.patch). The patch applies to cells/drv.sp of commit fe478df.

Bench, corner and netlist. `start` (wake-up and four pulses from VOUT 1.45 V)
at ff_cold (VDD 1.98 V, VIN 3.6 V, -30 C), the corner of the row's worst
figure, with every block as its schematic (`--schematic`): the change is to
the driver's schematic, which the drawn layout does not carry.

Command, in a worktree of commit fe478df with the patch applied:

    make logic
    patch -p1 < doc/stress_18v/attempt_2.patch
    signoff sim signoff/intapt.toml start --corner ff_cold --schematic --samples 0 --out build/stress

Figure printed:

    row stress_18v, missed on the schematic: 2.05906 V (at most 1.98) at ff_cold

The same command without a patch printed 2.04659 V; its largest pair, in a
second run with each pair's maximum printed, is a level shifter's ind against
inb, across its second stage. The extracted driver at the same corner reads
2.0526 V.

Result. The slower edges do not reach the overshoot, which rides on the next stage's own input edge; it also adds delay to every PON and NON edge. Not kept.
