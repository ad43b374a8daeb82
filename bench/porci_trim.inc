* ==============================================================================
* porci_trim.inc   Bench load trim to the requested iload
* ==============================================================================
* Included by every bench that names iload, before its own .control section.
* The load's current follows Vt and R over the corners, so lload is searched on
* 4 us power-up transients by a secant on log(current) against log(length),
* held inside the lengths that bracket iload once both sides are known. A
* search that cannot reach iload prints the current at both ends of the length
* range. The bench's own run then measures IDDQ again and prints no figure when
* it is more than 3% from iload.
* The search runs in off mode, with TEST held low through the bench's
* test_level, since the header gives the load the same drop in both modes
* (mode_change). In test mode at slow the one-shot re-fired while the supply
* passed 0.7 to 1.0 V and the comparator was not yet biased, which crowded
* 7,000 time points into each pass, and a 0.1 us supply ramp stopped with
* 'timestep too small' at TESTB. In off mode nothing switches once the supply
* is up, so every pass takes a 20 ns step limit. A 1 ns limit made the trim
* 450 of the convert bench's 960 s at slow, 50 uA.

.csparam itarget = {iload}
.csparam levelcs = {test_level}

.control
set num_threads=1

* A .csparam is evaluated again at every reset, so the bench's TEST level is
* copied into the const plot before the first alterparam and restored from it.
setplot const
let levelrun = levelcs
alterparam test_level = 0

* Lengths of a drawable rhigh fixture, from just above the kit's 0.96 um
* minimum. Beyond 200 um the start-up device can hold the reference at a few
* microamperes, so the current is no longer monotonic in the length.
let lshort    = 1e-6
let llong     = 200e-6

* first length and slope from the load sweep over the corners
let ltrim     = 50e-6*(5e-6/itarget)^0.8
let lnext     = 0
let lprev     = 0
let rprev     = 0
let labove    = 0
let lbelow    = 0
let ebest     = 1e9
let slope     = 1.25
let pass      = 0
let ishort_ua = 0
let ilong_ua  = 0
if ltrim lt lshort
  let ltrim = lshort
end
if ltrim gt llong
  let ltrim = llong
end
let lbest = ltrim

while pass lt 10
  alterparam lload = $&ltrim
  reset
  tran 1n 4u 0 20n
  meas tran iddq avg i(vload) from=3u to=4u
  let ratio = iddq/itarget
  echo trim pass $&pass lload $&ltrim ratio $&ratio
  if abs(ratio - 1) lt ebest
    let lbest = ltrim
    let ebest = abs(ratio - 1)
  end
  if ebest lt 0.004
    break
  end

  * current falls with length, so a bound that still misses ends the search
  if ratio gt 1
    if ltrim ge llong
      break
    end
    if ltrim gt labove
      let labove = ltrim
    end
  else
    if ltrim le lshort
      break
    end
    if lbelow eq 0
      let lbelow = ltrim
    end
    if ltrim lt lbelow
      let lbelow = ltrim
    end
  end

  * Slope of log(current) against log(length), clamped. It reaches 2 near
  * 5 uA at 125 C, where M1 works close to its own leakage.
  let slope = 1.25
  if pass gt 0
    let slope = -ln(ratio/rprev)/ln(ltrim/lprev)
    if slope lt 0.3
      let slope = 0.3
    end
    if slope gt 4
      let slope = 4
    end
  end
  let lnext = ltrim*ratio^(1/slope)

  * within the bracket once both sides are known, else within the bounds
  if labove gt 0
    if lbelow gt 0
      if lnext le labove
        let lnext = sqrt(labove*lbelow)
      end
      if lnext ge lbelow
        let lnext = sqrt(labove*lbelow)
      end
    end
  end
  if lnext lt lshort
    let lnext = lshort
  end
  if lnext gt llong
    let lnext = llong
  end

  let lprev = ltrim
  let rprev = ratio
  let ltrim = lnext
  let pass  = pass + 1
end

* A miss is explained by the current at both ends of the length range.
if ebest ge 0.01
  alterparam lload = $&lshort
  reset
  tran 1n 4u 0 20n
  meas tran ishort avg i(vload) from=3u to=4u
  let ishort_ua  = 1e6*ishort
  alterparam lload = $&llong
  reset
  tran 1n 4u 0 20n
  meas tran ilong avg i(vload) from=3u to=4u
  let ilong_ua   = 1e6*ilong
  let itarget_ua = 1e6*itarget
  let lshort_um  = 1e6*lshort
  let llong_um   = 1e6*llong
  echo trim missed iload $&itarget_ua uA: $&ishort_ua uA at $&lshort_um um and $&ilong_ua uA at $&llong_um um
end

alterparam lload = $&lbest
alterparam test_level = $&levelrun
reset
.endc
