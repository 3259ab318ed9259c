# Tree layout: SEL too close to B5

The first drawing of the tree passed LVS at once, but the kit's DRC (`signoff run signoff/divtap_tree.toml -j 2`) reported one Metal3 space under its least value (M3.b, 0.21 um) at (142.675, -30.55) um.

**Cause.** SEL ran to the right edge on Metal3 at the height of the tie strip under the last level, which the script had set 0.5 um below the centre of line B5. Both lines are 0.3 um wide, so only 0.2 um was left between them.

**Fix.** SEL now runs between BN5 and B5 at the lines' pitch of 0.7 um, which leaves 0.4 um on each side. The same run with the fix ends with SIGNOFF PASS and a clean DRC.
