* ==============================================================================
* dual_convert_function.inc   Domain 1, domain 2, then domain 1 again
* ==============================================================================
* Each start is raised together with its sel, so each conversion opens with a
* settle phase. With a 100 ns clk a conversion takes 132 cycles from the edge
* that samples start to done, and the next start follows 0.35 us after done.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD2   VDD2 0 PWL(0 0 1u {vdd})
VSTRS  STRS 0 PWL(0 0 1.3u 0 1.301u {vdd} 2.3u {vdd} 2.301u 0
+                 14.9u 0 14.901u {vdd} 15.9u {vdd} 15.901u 0
+                 28.5u 0 28.501u {vdd} 29.5u {vdd} 29.501u 0)
RSTR   STRS START 100
CSTR   START 0 20f
VSELS  SELS 0 PWL(0 0 14.9u 0 14.901u {vdd} 28.5u {vdd} 28.501u 0)
RSEL   SELS SEL0 100
CSEL   SEL0 0 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The step is held to 3 ns. With 5 ns the slow corner's function run
* stopped with 'timestep too small' at a comparator decision at 50 uA, 28.5 us
* into the run, and with 3 ns it passed there for 10% more time points. The
* default solver passed there at 5 ns, but took 1.35 times as long.
.control
set num_threads=1
save v(osc) v(vdd) v(vdd2) v(vramp) v(test1) v(test2) v(chop)
save i(vload1) i(vload2) i(vmeter1) i(vmeter2)
tran 1n 41.9u 0 3n
.endc
