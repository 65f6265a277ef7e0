* RC low-pass for the raw reader tests, run as ngspice -b rc_reader.cir
* It writes a transient and an AC plot into rc_reader_bin.raw (binary)
* and rc_reader_ascii.raw (ascii). R1 and C1 give a 1 ns time constant.
v1 in 0 dc 0 ac 1 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.2n 8n
ac dec 4 1e6 1e10

* write the binary file
setplot tran1
write rc_reader_bin.raw v(in) v(out) i(v1)
set appendwrite
setplot ac1
write rc_reader_bin.raw v(out)
unset appendwrite

* write the ascii file
set filetype=ascii
setplot tran1
write rc_reader_ascii.raw v(in) v(out) i(v1)
set appendwrite
setplot ac1
write rc_reader_ascii.raw v(out)
.endc
.end
