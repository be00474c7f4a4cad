# cir/: the channel's blocks

One subcircuit a file, ports in the order of the architecture's table (Cirtri architecture, "Blocks and
ports"). Devices are SKY130 1.8 V devices and MIM capacitors; lengths and widths are in um (the kit's
decks run with scale 1e-6).

## Contracts between blocks
- `ib*` pins: each block takes 1.0 uA out of its `ib` pin into the bias block's cascoded NMOS sink, and
  mirrors its own branches from it (a PMOS diode at `ib` inside the block).
- `vcm`: a voltage from the bias block, loaded only by gates. It is made so that a level shifter of the
  filter OTA, a sky130_fd_pr__pfet_01v8_lvt W=2 L=4 source follower in its own n-well (body tied to its
  source) carrying 0.5 uA, lifts an input at vcm to vdd - 0.25 V. The bias block holds a replica of
  exactly that device at exactly that current; bdota's level shifters use the same device and current.
  Measured on the bare device (a 0.5 uA diode hung from vdd - 0.25 V): vcm = 0.90 V tt, 0.70 V ss_hot,
  0.60 V ss_cold, 1.12 V ff_cold, 1.22 V ff_hot.
- Loop-break pairs: preamp.spice defines preamp_open (OTA gates and CMFB output brought out) and
  preamp joining them; biquad.spice defines biquad_open (every bdota's cmo/vg, ra1..3/vc1..3 brought
  out) and biquad joining them. The stab bench injects at the open pairs.
