* The drive and loads of every channel bench: supply, 1.0 uA reference from vdd, Vtune referenced to
* vdd (design review R1), 10 kOhm on each electrode, 2 pF ADC sampling capacitor on each output.
* Electrode drive: ep = ecm + d, en = ecm - d with d from Vdp and Vdn (AC acd each: 2 acd differential;
* sine of amplitude va each: 2 va differential peak); ecm carries the common mode (AC acm).
* ramp0 = 0 makes the supply and the electrode common mode ramp from zero in 10 us (start-up bench);
* at ramp0 = 1 they are constant.
.include $ROOT/bench/lib/span.spice
.param vt = {(vt_lo + vt_hi)/2}
.param va = 0
.param acd = 0.5
.param acm = 0
.param ramp0 = 1
Vdd vdd 0 dc {vdd} pwl(0 {ramp0*vdd} 10u {vdd})
Iref vdd iref 1u
.csparam vdd_v = {vdd}
Vtune vdd vtune {vt}
Vecm ecm 0 dc {vdd/2} ac {acm} pwl(0 {ramp0*vdd/2} 10u {vdd/2})
Vdp ep ecm dc 0 ac {acd} sin(0 {va} 1k)
Vdn ecm en dc 0 ac {acd} sin(0 {va} 1k)
Rep ep elp 10k
Ren en eln 10k
Clp outp 0 2p
Cln outn 0 2p
.control
set num_threads=1
.endc
