#!/bin/sh
# Makes dev/biquad/bias_loop.spice from cir/bias.spice: the same block with the follower's gate
# brought out as port o1b (and o1 as a port), so a bench can break the vb loop there (a gate: voltage injection is exact).
sed -e 's/^\.subckt bias iref/.subckt bias_loop o1b o1 iref/' \
    -e 's/^XF vdd o1 vcm vss/XF vdd o1b vcm vss/' \
    -e 's/^\.ends bias/.ends bias_loop/' cir/bias.spice > dev/biquad/bias_loop.spice
