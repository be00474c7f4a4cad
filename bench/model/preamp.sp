model preamp: the preamplifier alone, biased and loaded as in the channel, its differential response
* A deck of the model bench (bench/model/model_bench.py puts the corner's models and cells and the
* parameter mb_cin in front of it). Adapted from the design bench dev/preamp gain.sp. Driven as
* the channel benches drive it (bench/lib/drive.spice): 10 kOhm on each electrode, electrode common
* mode at vdd/2, differential AC. The bias block feeds it (iref, ib_pre, vcm; its other outputs held at
* 0.9 V). Its load is what it sees in the channel: the first filter OTA's input capacitance as the
* bdota deck measured it at vt_2 (mb_cin, a gate's), and the route to it by the wire-load rule of
* cir/README.md (300 um, 30 fF a side). (With a bdota instance as the load, its outputs held at vcm,
* the operating point did not converge in signoff's HSPICE mode and fell back to a transient.)
* Writes pa_ac: v(pa_p) - v(pa_n) (real, imaginary) per differential electrode volt, 1 mHz to 10 MHz.
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref ib_pre ibx1 ibx2 ibx3 ibx4 vcm vdd 0 bias
Vx1 ibx1 0 0.9
Vx2 ibx2 0 0.9
Vx3 ibx3 0 0.9
Vx4 ibx4 0 0.9
Vecm ecm 0 {vdd/2}
Vdp ep ecm dc 0 ac 0.5
Vdn ecm en dc 0 ac 0.5
Rep ep elp 10k
Ren en eln 10k
Xpre elp eln pa_p pa_n vcm ib_pre vdd 0 preamp
Cw_pa_p pa_p 0 30f
Cw_pa_n pa_n 0 30f
Cin_p pa_p 0 {mb_cin}
Cin_n pa_n 0 {mb_cin}
.control
ac dec 40 1e-3 1e7
wrdata pa_ac v(pa_p) - v(pa_n)
.endc
.end
