# Autotune: the logic counted some clock edges twice

The first lock transient of the autotune bench (tt, 1 MHz) ran tunectl's sequence faster than the
same RTL in Icarus alone and at irregular lengths: the first strobe came 13 periods after rst_n instead
of 27, the halves of an integration lasted two or three periods instead of four, and locked rose at
152.5 us against the 280.5 us of the schedule.

Cause: the adc_bridge that takes clk_ref into d_cosim had in_low = 0.3 vdd and in_high = 0.7 vdd.
Between the two its output is unknown, and Verilog counts 0 -> x and x -> 1 each as a posedge. Where
a time point fell inside the 2 ns edge the logic saw two posedges for one clock edge; where the step
jumped the band it saw one.

Fix: one threshold, in_low = in_high = vdd/2, so the bridge has no unknown band. The 40 us check deck
then gave the schedule's strobe times.
