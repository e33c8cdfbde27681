flattener case
.include cells.sp
.global vglobal

vsupply vdd 0 2.5
xdut in out vdd 0 pair gain={2 * 3}
+ mode='a b'
xbare out vdd GND npn13G2 Nx=2 ; top-level device
rload out 0 1k

.control
xignored a b c d npn13G2
.endc
.end
