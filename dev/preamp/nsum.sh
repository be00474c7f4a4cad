#!/bin/sh
# dev helper: list the largest integrated input-referred noise contributions from a noise run log
# (per device, and per generator .1overf / .id), in uVrms
grep "^inoise_total\.m\." "$1" | grep -v "\.\(igb\|igd\|igs\|rbdb\|rbpb\|rbpd\|rbps\|rbsb\|rd\|rg\|rs\) =" \
 | sed 's/^inoise_total\.m\.xdut\.xo\.//; s/\.msky130_fd_pr__[a-z0-9_]*//' \
 | awk '{printf "%-22s %8.3f\n", $1, $3*1e6}' | sort -k2 -n -r | head -${2:-25}
grep "^inoise_total\.\(r\|xdut\)" "$1" | grep -v "\.m\." | head
