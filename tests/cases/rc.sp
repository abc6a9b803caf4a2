RC low-pass for the raw-file reader tests
* ==========================================================================
* rc.sp  Writes rc_ascii.raw and rc_binary.raw, run by the raw-file tests
* ==========================================================================

v1 a 0 dc 0 ac 1 sin(0 1 1k)
r1 a b 1k
c1 b 0 100n

.control
ac dec 2 10 100k
set filetype=ascii
write rc_ascii.raw v(a) v(b)
set filetype=binary
write rc_binary.raw v(a) v(b)

* The transient plot is appended after the AC one in each file.
tran 0.2m 1m
set appendwrite
set filetype=ascii
write rc_ascii.raw v(a) v(b)
set filetype=binary
write rc_binary.raw v(a) v(b)
.endc

.end
