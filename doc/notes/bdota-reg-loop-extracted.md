# bdota: the regulation loops fell to 46 deg once the amplifiers' top sources grew

**Seen.** The third attempt on vsb_mismatch (note thd-vsb-mismatch) made each regulation amplifier's
top sources XA5/XA6 36/6 (from 12/2) against the offset. With one 1.8 pF compensation square per
amplifier, the stab bench on the extracted OTA read pm_reg 46.4 deg at ff_cold (53.7 tt), against the
row's 45: the thinnest margin in the channel. On the schematic the same netlist read 59.4 deg (stab
bench, ff_cold, --schematic): the drawn OTA takes about 13 deg more.

**Cause.** The larger top sources put their drain capacitance on the folds fa/fb2 (about 0.07 uA
each), whose poles the loop crosses near, and the extraction adds 35 to 55 fF of wiring on each
amplifier's fa, fb2 and ga. The dominant pole at the amplifier's output (ra) was not moved down with
them.

**Fix.** Two 1.8 pF squares per amplifier (XCca, XCcb; 30 x 30 um is the kit generator's largest
square), 3.6 pF: the crossing halves, below the fold and mirror poles. Drawn by layout/bdota.py as a
second square under the first. stab bench on the extracted OTA (`signoff sim`, --samples 0): pm_reg
64.6 deg at ff_cold, 69.0 at tt; pm_ota_cm 53.0 and 52.5 deg (54.0 and 53.6 with one square). bdota's
area 37427 to 43185 um^2 (signoff run signoff/bdota.toml: PASS).
