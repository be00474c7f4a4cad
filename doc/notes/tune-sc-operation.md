# tune_sc: how the measurement cell works

tune_sc is the auto mode's switched-capacitor measurement cell (architecture, "Automatic tuning"). The
replica bdota in the top sees a differential dv about the cell's own vcm copy through an input chopper and
gives gm dv/2 into each virtual ground through an output chopper. A Cs per side, clocked from the same dv,
takes Cs fclk dv/2 back out, and an active integrator sums the difference:

    v(intp) - v(intn) = (gm - Cs fclk) dv N / (fclk Ci)   after N periods, dvinv = 0

The sign turns over with dvinv = 1.

## Ports

| port | direction | meaning |
|---|---|---|
| sc_clk chop dvinv rep_en rst_int | in | logic levels 0 or vdd, each through its own inverter pair |
| rinp rinn | out | to the replica's inp and inn, after the input chopper |
| routp routn | in | from the replica's outp and outn, into the output chopper |
| intp intn | out | integrator outputs, to tune_cmp |
| rep_on | out | rep_en while sc_clk runs, low about 10 us after it stops; drives the replica's footers |
| vcm | in | the channel's vcm: the copy buffer's gate, and a tie to vcmc while asleep or not ready |
| ib | in | 1.0 uA drawn into the bias block's sink through a switch on rep_on |
| vdd vss | supply | |

## Operation

sc_clk high is phase 1 (Cs's top plates on the dv pair), low is phase 2 (each top plate on the opposite
side's virtual ground). The phases do not overlap, by an RC of about 10 ns in each path. chop swaps the
replica's inputs and outputs, and the amplifier's, together at the half of each integration. dvinv swaps
the dv pair's sides ahead of both the replica and Cs, and should change only while rst_int is high.
rst_int shorts vgp to vgn and intp to intn; the virtual grounds' CM stays with the replica's CMFB and the
outputs' CM with the amplifier's.

Charge Q into vgp raises it, the amplifier input on vgp's side conducts less and its drain, routed to intn,
falls, so intn falls by Q/Ci. With chop = 0 and dvinv = 0 the replica pushes gm dv/2 into vgp and Cs_n,
charged to -dv/2 on sn, takes Cs dv/2 out of it in each phase 2. chop = 1 swaps both of the replica's
sides, which leaves the same sum and turns the replica's offset around.

The amplifier's offset sits between the virtual grounds, where Cs counts it as part of dv. It is chopped
with the replica, so it changes sign at the half and integrates to zero. Its finite gm leaves an error that
chopping does not remove (note tune-sc-vg-gm-error).

## Sleep and wake

Asleep (rep_on low) the bias is cut, the ramps are cleared and vcmc is tied to vcm. On waking, the cell's
bias starts, and a ramp from it raises a ready signal some microseconds later. Until ready the replica's
inputs are held at vdd and the input chopper is open, so that the replica's level shifters cannot pull its
bodies down while its own bias starts (note tune-sc-wake-vsb).

Two ramps, one cleared while sc_clk is high and one while it is low, time a stopped clock. Either one
reaching its inverter's threshold sets a latch that holds rep_on low until rep_en falls. The latch is
cleared while rep_en is low, so a wake starts at once.

## Netlist conventions

Sizes are in um (decks run with scale 1e-6). Every MOS carries ad, as, pd and ps by the kit's rule for
nf = 1, and every net inside the cell carries 10 fF of estimated wire load, except the nodes inside one
logic gate. The top loads the port nets with their routes.

Park (added with tunectl's park state): while `park` is high all four paths of the replica's output
chopper are open and a transmission gate shorts routp to routn, so the replica settles after the chop
swap into its own short while sc_clk is held low and Cs moves no charge. Neither side of the balance
then counts the swap's transient. The tune_sc bench holds park low and keeps that transient in its
integration; the autotune bench runs the parked sequence.
