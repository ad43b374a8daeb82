* ==============================================================================
* dual_convert_ramp.inc   Domain 1 converting while VDD2 ramps up
* ==============================================================================
* Two conversions of domain 1. The first settles, since the select changes
* at its start, and the second has no settle phase.
*
* The first window sees VDD2 on a 1 ms ramp to the corner's supply. Only the
* part of the ramp that the conversion sees is simulated, the first 14.7 us
* of the run, placed so that VDD2 passes vslow at the window's middle, where
* it has moved by 8 mV over the window. Channel 2's devices start to conduct
* while VDD2 passes about 0.3 to 0.8 V, and its supply current rose from 3 to
* 56 uA across that span in a scratch sweep of VDD2 from 0 to 1.32 V in
* 200 us at fast, with channel 1 selected at 2.3 uA and the ramp held at
* 0.6 V. Channel 1's copy moved by at most 0.11 nA and channel 2's current
* into VRAMP by less than 0.1 pA there, so no level stood out, and vslow is
* the middle of the span.
*
* VDD2 then falls to 0 V in 1 us while no window runs, and ramps up in 1 us
* from 2 us into the second window, so that this window sees VDD2 down too.

.param vslow  = 0.5
.param tmid   = 11.15e-6
.param tfall  = 14.7e-6
.param rate   = {vdd/1e-3}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD2   VDD2 0 PWL(0 {vslow - rate*tmid} {tfall} {vslow + rate*(tfall - tmid)}
+                 15.7u 0 18u 0 19u {vdd})
VSTRS  STRS 0 PWL(0 0 1.3u 0 1.301u {vdd} 2.3u {vdd} 2.301u 0
+                 16u 0 16.001u {vdd} 17u {vdd} 17.001u 0)
RSTR   STRS START 100
CSTR   START 0 20f
VSELS  SELS 0 0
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
tran 1n 22.9u 0 3n
.endc
