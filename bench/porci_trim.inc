* ==============================================================================
* porci_trim.inc   Bench load trim to the requested iload
* ==============================================================================
* Included by every bench that names iload, before its own .control section.
* The load's current follows Vt and R over the corners, so lload is searched on
* short power-up transients by a clamped secant on log(current) against
* log(length). The bench's own run then measures IDDQ again and prints no
* figure when it is more than 3% from iload. VTH is raised above VDD for the
* search, so the oscillator stays idle and the ramp rests at the top. The
* solver stopped with 'timestep too small' at comparator edges in repeated
* runs of one process, and the load current does not depend on the ramp.
* The bench defines lload, vth and trim_tmax, and gets its own vth back
* afterwards. trim_tmax is 1 ns where the ramp is free and 20 ns where a
* source holds it.

.csparam itarget = {iload}
.csparam vthcs   = {vth}
.csparam tmax    = {trim_tmax}

.control
set num_threads=1

* A .csparam is evaluated again at every reset, so the bench's threshold is
* copied into the const plot before the first alterparam and restored from it.
setplot const
let vthrun = vthcs
alterparam vth = 1.5

let ltrim = 3.4e-10/itarget
let lprev = 0
let rprev = 0
let lbest = ltrim
let ebest = 1
let pass  = 0
while pass lt 10
  alterparam lload = $&ltrim
  reset
  tran 1n 5u 0 $&tmax
  meas tran iddq avg i(vload) from=4u to=5u
  let ratio = iddq/itarget
  echo trim pass $&pass lload $&ltrim ratio $&ratio
  if abs(ratio - 1) lt ebest
    let lbest = ltrim
    let ebest = abs(ratio - 1)
  end
  if ebest lt 0.004
    break
  end

  * slope of log(current) against log(length), clamped
  let slope = 0.85
  if pass gt 0
    let slope = -ln(ratio/rprev)/ln(ltrim/lprev)
    if slope lt 0.3
      let slope = 0.3
    end
    if slope gt 1.5
      let slope = 1.5
    end
  end

  let lprev = ltrim
  let rprev = ratio
  let ltrim = ltrim*ratio^(1/slope)
  let pass  = pass + 1
end
alterparam lload = $&lbest
alterparam vth = $&vthrun
reset
.endc
