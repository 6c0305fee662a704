fogquad release bench: release from power-down late in a cycle and the eight reads after the wake count

.include $ROOT/build/seq/fogquad_seq.spice
.include $ROOT/build/spice/array.spice
.include $ROOT/spice/readchan.spice
.include $ROOT/spice/fogquad.spice
.include $ROOT/build/bench/wake_stimulus.spice
.include $ROOT/benches/harness.spice

.csparam vdd_value = {vdd}

.save v(clk) v(d0) v(d1) v(rdy) v(pd)
.save v(xdut.sae) v(xdut.bd) v(xdut.rb0) v(xdut.rb1) v(xdut.rb2)

.control
set num_threads=1
option reltol=1e-3

* RELEASE AND READS
* The run ends after the spare read's sample, before pd is asserted again,
* so that a late rdy edge still has its eight reads. The step limit is the
* wake bench's, so both take the same time points through the reads.
let reads_end = reads_end_ns*1n
tran 5n $&reads_end 0 5n

echo "vdd = $&vdd_value" > release_values.txt
echo "release_ns = $&release_ns" >> release_values.txt

set wr_singlescale
set wr_vecnames
wrdata release_wave.txt all

* CPU TIME
rusage time
.endc
.end
