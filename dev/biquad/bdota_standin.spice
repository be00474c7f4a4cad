* DEV ONLY: stand-in for bdota (ideal transconductor) to build and test the biquad's structure until
* cir/bdota.spice works. Behavioural elements are allowed here only (dev/), never in cir/.
* I_outp = -I_outn = gm (v(inp) - v(inn))/2, current out of the cell into the output node,
* gm = 1.78 uS * (vdd - vtune)/0.16 V (a triode pair: gm proportional to Vsd).
* CMFB as the real cell's contract: cmo rises with the output CM (cmo = 0.5 V + 10 (vocm - vcm)),
* vg lowers the output CM current as it rises (0.1 uA/V per output around vg = 0.5 V).
* Loop-break pairs: ra_k are driven to 1 V, vc_k are loads only; ib draws 1.0 uA through a PMOS diode.
.subckt bdota inp inn outp outn vtune vcm ib cmo vg ra1 vc1 ra2 vc2 ra3 vc3 vdd vss
Bdp vss outp i =  0.5*1.78e-6*(v(vdd)-v(vtune))/0.16*(v(inp)-v(inn)) - 0.1e-6*(v(vg)-0.5)
Bdn vss outn i = -0.5*1.78e-6*(v(vdd)-v(vtune))/0.16*(v(inp)-v(inn)) - 0.1e-6*(v(vg)-0.5)
* output resistance 100 MOhm per side (a finite DC gain of about 45 dB at gm 1.78 uS)
Rop outp vss 100meg
Ron outn vss 100meg
Bcm cmo vss v = 0.5 + 10*((v(outp)+v(outn))/2 - v(vcm))
Rvg vg vss 1e12
Vra1 ra1 vss 1
Vra2 ra2 vss 1
Vra3 ra3 vss 1
Rvc1 vc1 vss 1e12
Rvc2 vc2 vss 1e12
Rvc3 vc3 vss 1e12
XB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2
.ends bdota
