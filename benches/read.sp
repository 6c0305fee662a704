fogquad read bench: the whole macro reads the first half of the pattern and the access tail at 100 MHz into 20 fF

.include $ROOT/build/seq/fogquad_seq.spice
.include $ROOT/build/spice/array.spice
.include $ROOT/spice/readchan.spice
.include $ROOT/spice/fogquad.spice
.include $ROOT/build/bench/read_stimulus.spice
.include $ROOT/benches/harness.spice

.include $ROOT/benches/read_control.spice
.end
