# tune_sc: output chopper of NMOS alone lost the integrator's sign (fixed)

Reconstructed from the comments of cir/tune_sc.spice as they stood before this note was written. The
run that showed the fault (a dev/tune_sc dbg run at tt) was not kept, so no figures are quoted here.

**Seen.** With the replica's output chopper drawn as single nfet_01v8_lvt switches, the virtual grounds'
common mode rose by about 0.1 V at tt. The switches then stopped conducting, the replica's outputs ran
towards vdd and the integrator's output lost its sign.

**Cause.** The virtual grounds sit at vcm (0.60 to 1.22 V over the corners) but follow the replica's own
CM loop. An NMOS switch with its gate at vdd has little overdrive left at the top of that range, so a
modest CM rise opens it.

**Fix.** Every switch of the replica's output chopper is a transmission gate: a minimum nfet_01v8_lvt with
a pfet_01v8_lvt (W = 0.84, L = 0.35) beside it. The amplifier's own input and output choppers were drawn
as transmission gates for the same reason.
