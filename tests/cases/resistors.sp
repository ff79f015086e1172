resistor divider for the raw reader tests
* ==============================================================================
* resistors.sp  divider that the raw reader's tests simulate
* ==============================================================================
* The tests run ngspice on a copy of this deck and read both files it writes.
* Plain resistors, so no kit models are needed.
Vin in 0 PULSE(0 1 2n 1n 1n 5n 20n)
R1 in mid 1k
R2 mid 0 3k
R3 mid out 2k
R4 out 0 2k
.control
set num_threads=1
tran 1n 20n
set filetype=binary
write resistors.raw
set filetype=ascii
write resistors_ascii.raw
.endc
.end
