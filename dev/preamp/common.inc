* dev-only stand-ins shared by the preamp dev benches (not a cell)
* bias block: 1.0 uA out of ib; vcm from the replica the bias block holds (cir README, "vcm"):
* a pfet_01v8_lvt W=2 L=4 diode at 0.5 uA hung from vdd - 0.25 V
Iib ib 0 1u
Vtop vdd vtop 0.25
XMrep vcm vcm vtop vtop sky130_fd_pr__pfet_01v8_lvt w=2 l=4
Irep vcm 0 0.5u
* next stage: gates of level shifters, 1 pF per output
Clp outp 0 1p
Cln outn 0 1p
