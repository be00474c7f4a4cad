# Model bench: two decks against ngspice in signoff's HSPICE mode (failures met)

signoff's ngspice start-up file sets `ngbehavior=hsa`; a command bench's ngspice runs under it too.

**1. The preamplifier's operating point fell back to a transient.** Seen: bench/model/preamp.sp with a
bdota instance as the preamplifier's load (its outputs held at vcm by sources, its loop-break pairs
joined) printed "Dynamic gmin stepping failed ... source stepping failed ... Transient op finished"
at tt; the bench refuses such a log. Without the start-up file, true gmin stepping completed. With the
load replaced by capacitors, dynamic gmin stepping completed. Cause not pinned down (the two blocks'
high-impedance nodes together: the preamplifier's summing nodes and the held OTA's CMFB). Fix: the
load is the OTA's input capacitance as the bdota deck measures it (7.0 fF at tt) plus the route's
30 fF (cir/README.md's wire-load rule); the input is a gate, so its admittance is that capacitance.

**2. The transfer curve took 100 s.** Seen: bench/model/bdota.sp with a DC sweep of 121 points per vt
ran 100 s at tt, against 4.4 s without the start-up file: under hsa every point of a DC sweep was
solved by gmin stepping (379 gmin stepping runs in the log, 0.27 s each). Tried: `.options itl2=200`
(163 s) and `itl1=500 itl2=500` (373 s), each still with 379 gmin stepping runs. Fix: 25 points a curve (25 mV steps over
+-0.3 V), with the curve taken between points on the cubic through the four nearest when the bench
projects it on the third harmonic (bench/model/extract.py, harmonic_c3; exact for a cubic on the same
grid, tests/model). The whole model bench then takes about 50 s a corner.
