# Benches: a comparison in `let` wrote a file instead of comparing

**Seen.** The startup bench on a stand-in channel reported "not settled" with every deviation zero at
the end of the run, and files named `0.025` and `0.05*su_idd` appeared in its run folder.

**Cause.** In ngspice's control language `>` and `<` on a `let` line are output and input
redirection, not comparisons: `let bad = abs(x) > 0.025` wrote abs(x) to a file named 0.025.

**Fix.** Every comparison in the benches' .control sections uses `gt`, `lt`, `ge`, `le`, `eq`,
with parentheses around each term joined by `|`. A check on the stand-in then gave 0/1 vectors as
meant (a 5-point test vector: `x gt 2` gives 0 0 0 1 1).
