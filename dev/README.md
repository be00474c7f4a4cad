# dev/

Block-level benches and configurations used while designing each block: one folder a block, each
with its own signoff configuration (kind models, the locked corners, only the cells it needs) so that
`signoff sim dev/BLOCK/BLOCK.toml BENCH --corner tt` runs it in its own build folder. CI runs only the
configurations in signoff/; nothing here gates it.
