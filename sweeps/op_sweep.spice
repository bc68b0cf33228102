* operating-point sweep of one two-finger unit of @DEVICE@
* ==============================================================================
* op_sweep.spice : deck template for one device table
* ==============================================================================
.lib cornerMOSlv.lib mos_@CORNER@
.temp @TEMP@

X1 d g 0 0 @DEVICE@ w=@W@u l=@L@u ng=2
Vg g 0 0
Vd d 0 0

.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, and runs
* side by side on shared cores then spin against each other.
set num_threads=1
save v(g) v(d) @VECTORS@
dc Vg @VGS@ Vd @VDS@
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sweep.txt v(g) v(d) @VECTORS@
.endc
.end
