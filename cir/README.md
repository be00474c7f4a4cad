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
  out) and biquad joining them; bias.spice defines bias_open (o1, the vb/vcm loop's amplifier output, and
  gf, the follower's gate it drives, brought out) and bias joining them. The stab bench injects at the
  open pairs.

## Junctions and wire loads (a schematic is simulated as it will be built)
- Junctions: every MOS carries ad, as, pd and ps by the kit's rule for nf fingers of width W (um), as
  the kit's xschem symbols write them: ad = int((nf+1)/2)*W/nf*0.29, as = int((nf+2)/2)*W/nf*0.29,
  pd = 2*int((nf+1)/2)*(W/nf+0.29), ps = 2*int((nf+2)/2)*(W/nf+0.29). Every device here has nf = 1,
  so ad = as = 0.29 W and pd = ps = 2 (W + 0.29). Without them the kit gives a device no junction.
- Wire loads, one rule: a capacitor to vss of 0.1 fF per um of estimated route (metal 1 or 2 of
  minimum width over field: about 0.08 fF/um of area and fringe in the kit's figures, rounded up for
  neighbours). A net inside an undrawn block (preamp, bias) is taken as 100 um, 10 fF; a net between
  blocks by its estimated route, written beside its capacitor (`Cw_NET`): vcm 1000 um, each ib_* 500 um,
  pa_p/pa_n 300 um (cirtri_wires in cirtri.spice); n1p/n1n and outp/outn 400 um, the CMFB net cmf1
  100 um a branch, each loop-break join 20 um (biquad_open). A net that a loop-break pair splits
  carries its load on one side only, so the joined and the opened views carry the same. bdota carries
  none: it is the drawn core (layout/bdota.py), and its extraction gives its wiring.

## tune_dac (auto mode's DAC)
The 1.0 uA that the bias block's sink draws out of `ib` flows from vdd through one chain of
res_high_po_5p73 resistors, nine bit cells and a fixed offset resistor, and vtr is the chain's foot. vtr
is loaded by gates only (the regulation amplifiers of the five bdota), so vt = vdd - v(vtr) = ib R(code)
and the cell draws nothing from vdd but ib. An lvt NMOS cascode carries the chain's current on into the
`ib` pin, so the sink's drain stays off vtr.

Bit cell k has two paths in parallel: switch A, the base resistor and 2^k LSB of body, or switch B and
the base resistor alone. Exactly one conducts, so a bit's weight is a length of resistor body only: the
two switches (same size, same source, deep triode at 1 uA) and the two pairs of contacts cancel in the
difference, and corners and temperature scale every weight by the same sheet factor. The only steps
that can fall to zero are the carries, the worst at mid-code (255 to 256). By the kit's Pelgrom figure
for this resistor the carry's sigma is about 0.16 LSB, so the DAC stays monotonic to about 6 sigma
(design review W7). The LSB is 5.3135 um of the 5.73 um wide resistor, 300 ohm.
