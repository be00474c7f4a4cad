autotune vtload: one filter OTA's vtune input capacitance

* one bdota at the 10 kHz setting, inputs at vcm, outputs held by an inductor
.param vt = 0.15
Vdd vdd 0 {vdd}
Bcm vcm 0 V = {vdd < 1.7 ? (temper > 30 ? 0.70 : 0.60) : (vdd > 1.9 ? (temper > 30 ? 1.22 : 1.12) : 0.90)}
Vtune vdd vtune dc {vt} ac 1
Iib ib 0 1u
Xdut vcm vcm outp outn vtune vcm ib cmo cmo ra1 ra1 ra2 ra2 ra3 ra3 vdd 0 bdota
Ldm outp outn 1e9
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
op
ac lin 1 10k 10k
let vt_c_pf = 1e12*abs(imag(i(vtune)))/(2*pi*10e3)
print vt_c_pf
.endc
.end
