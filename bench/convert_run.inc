* ==============================================================================
* convert_run.inc   Convert bench conversion run
* ==============================================================================
* Icarus runs once a process, so this run has no trim search of its own.

.csparam itarget = {iload}

.control
set num_threads=1
save v(osc) v(clk) v(start) v(chop) v(done) v(flag) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vload) i(vmeter)
* The step stays at 1 ns. At 5 ns the run stopped with 'timestep too small'
* at slow, 20 uA, 4.45 us into start-up (design notes 2.33).
tran 1n 15.5u 0 1n
meas tran iddq avg i(vload) from=6u to=14u
let iddq_ua = 1e6*iddq
print iddq_ua

* the post script reads the waveform only when the load is within 3%
if abs(iddq/itarget - 1) lt 0.03
  set filetype=binary
  write convert.raw v(osc) v(clk) v(start) v(chop) v(done) v(flag) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vload) i(vmeter)
end
.endc
