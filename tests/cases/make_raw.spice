small raw file for the reader tests
* ==============================================================================
* make_raw.spice   Writes tests/cases/small.raw for the raw reader tests
* ==============================================================================
* small.raw is the output of this deck (ngspice -b make_raw.spice, run in this
* folder). It holds four plots: binary real, binary complex, ascii real and
* ascii complex.

vin  in   0  pulse(0 1 10n 1n 1n 20n 50n) ac 1
r1   in   out  1k
c1   out  0    10p

.control
set num_threads=1
set appendwrite

* Binary plots
tran 2n 100n
write small.raw v(in) v(out) i(vin)
ac dec 2 1e6 1e8
write small.raw v(out) i(vin)

* Ascii plots
set filetype=ascii
tran 5n 20n
write small.raw v(out) i(vin)
ac dec 1 1e6 1e7
write small.raw v(out)
.endc
.end
