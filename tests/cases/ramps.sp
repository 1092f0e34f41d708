known edges for the waveform reader
* a rises 0 to 1 V over 1 to 2 ns, b falls 1 to 0 V over 3 to 5 ns
va a 0 pwl(0 0 1n 0 2n 1 10n 1)
vb b 0 pwl(0 1 3n 1 5n 0 10n 0)
ra a 0 1k
rb b 0 1k
.tran 10p 10n 0 50p
.control
set num_threads=1
run
write ramps.raw v(a) v(b) i(va)
.endc
.end
