# dev/

Block-level benches and configurations used while designing each block: one folder a block, each
with its own signoff configuration (kind models, the locked corners, only the cells it needs) so that
`signoff sim dev/BLOCK/BLOCK.toml BENCH --corner tt` runs it in its own build folder. CI runs only the
configurations in signoff/; nothing here gates it.

| folder | block | notes |
|---|---|---|
| dev/preamp | the preamplifier | README.md there lists each bench and its figures |
| dev/bdota | the body-driven OTA | README.md there |
| dev/biquad | the bias block and the biquad | README.md there |
| dev/channel | the channel from its blocks | current.sp: each block's supply current (doc/notes/budgets-first-cut.md); cmswing.sp: common modes and bodies under the THD drive (doc/notes/preamp-cm-sense-nonlinearity.md); ststate.sp: where start-up leaves the preamplifier's summing nodes and the channel's common modes and 1 kHz gain from there, `--at secm=V` for the electrodes' common mode (doc/notes/startup-summing-nodes.md) |
