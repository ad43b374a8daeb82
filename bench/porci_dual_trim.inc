* ==============================================================================
* porci_dual_trim.inc   Both domains' bench loads trimmed at once
* ==============================================================================
* Included by the porci_dual benches after porci_load.spice and before their
* own .control section. It runs the search of porci_trim.inc on both
* domains' loads in the same passes, domain 1 to iload1 and domain 2 to
* iload2, so the second load costs no pass of its own. Each search stops
* within 1% of its target, where porci_trim.inc goes on to 0.4%, since every
* pass simulates the whole dual macro. The macro is held in off mode through
* test_level, as in the single benches.

* ------------------------------------------------------------------------------
* Domain load
* ------------------------------------------------------------------------------
* porci_load reads its resistor length from lload, so each domain's load
* gets a length of its own through this wrapper, whose local lload shadows
* the global one.
.subckt porci_domain_load VMON VSS STEP params: length=50u
.param lload = {length}
XLOAD  VMON VSS STEP  porci_load
.ends porci_domain_load

.param lload1 = 50u
.param lload2 = 50u
.csparam itarget1 = {iload1}
.csparam itarget2 = {iload2}
.csparam levelcs  = {test_level}

.control
set num_threads=1

setplot const
let levelrun = levelcs
alterparam test_level = 0

let lshort = 1e-6
let llong  = 200e-6

* ------------------------------------------------------------------------------
* Search state, one entry a domain
* ------------------------------------------------------------------------------
* first length and slope as in porci_trim.inc
let ltrim      = vector(2)
let ltrim[0]   = 50e-6*(5e-6/itarget1)^0.8
let ltrim[1]   = 50e-6*(5e-6/itarget2)^0.8
let lprev      = vector(2)
let rprev      = vector(2)
let labove     = vector(2)
let lbelow     = vector(2)
let lbest      = vector(2)
let ebest      = vector(2)
let done       = vector(2)
let ratios     = vector(2)

* Every scalar of the loop is made here, in the const plot, since a vector
* that a later let makes lands in that pass's transient plot and is lost
* with it.
let length1   = 0
let length2   = 0
let ratio1    = 0
let ratio2    = 0
let ratio     = 0
let here      = 0
let slope     = 1.25
let lnext     = 0
let pass      = 0
let ishort_ua = 0
let ilong_ua  = 0
let error1    = 0
let error2    = 0
let k = 0
while k lt 2
  if ltrim[$&k] lt lshort
    let ltrim[$&k] = lshort
  end
  if ltrim[$&k] gt llong
    let ltrim[$&k] = llong
  end
  let lbest[$&k] = ltrim[$&k]
  let ebest[$&k] = 1e9
  let lprev[$&k] = 0
  let rprev[$&k] = 0
  let labove[$&k] = 0
  let lbelow[$&k] = 0
  let done[$&k]  = 0
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Passes
* ------------------------------------------------------------------------------
while pass lt 10
  let length1 = ltrim[0]
  let length2 = ltrim[1]
  alterparam lload1 = $&length1
  alterparam lload2 = $&length2
  reset
  tran 1n 4u 0 20n
  meas tran iddq1 avg i(vload1) from=3u to=4u
  meas tran iddq2 avg i(vload2) from=3u to=4u
  let ratios[0] = iddq1/itarget1
  let ratios[1] = iddq2/itarget2
  let ratio1 = ratios[0]
  let ratio2 = ratios[1]
  echo trim pass $&pass lload1 $&length1 ratio $&ratio1 lload2 $&length2 ratio $&ratio2

  let k = 0
  while k lt 2
    let ratio = ratios[$&k]
    let here  = ltrim[$&k]
    if abs(ratio - 1) lt ebest[$&k]
      let lbest[$&k] = here
      let ebest[$&k] = abs(ratio - 1)
    end
    if ebest[$&k] lt 0.01
      let done[$&k] = 1
    end

    * current falls with length, so a bound that still misses ends that search
    if ratio gt 1
      if here ge llong
        let done[$&k] = 1
      end
      if here gt labove[$&k]
        let labove[$&k] = here
      end
    else
      if here le lshort
        let done[$&k] = 1
      end
      if lbelow[$&k] eq 0
        let lbelow[$&k] = here
      end
      if here lt lbelow[$&k]
        let lbelow[$&k] = here
      end
    end

    * Clamped slope of log(current) against log(length). A finished domain
    * stays at its best length, so it takes no slope.
    let slope = 1.25
    if pass gt 0
      if done[$&k] eq 0
        let slope = -ln(ratio/rprev[$&k])/ln(here/lprev[$&k])
      end
      if slope lt 0.3
        let slope = 0.3
      end
      if slope gt 4
        let slope = 4
      end
    end
    let lnext = here*ratio^(1/slope)

    * within the bracket once both sides are known, else within the bounds
    if labove[$&k] gt 0
      if lbelow[$&k] gt 0
        if lnext le labove[$&k]
          let lnext = sqrt(labove[$&k]*lbelow[$&k])
        end
        if lnext ge lbelow[$&k]
          let lnext = sqrt(labove[$&k]*lbelow[$&k])
        end
      end
    end
    if lnext lt lshort
      let lnext = lshort
    end
    if lnext gt llong
      let lnext = llong
    end

    * a finished domain keeps its best length while the other searches on
    let lprev[$&k] = here
    let rprev[$&k] = ratio
    if done[$&k] gt 0
      let ltrim[$&k] = lbest[$&k]
    else
      let ltrim[$&k] = lnext
    end
    let k = k + 1
  end

  if done[0] + done[1] gt 1
    break
  end
  let pass = pass + 1
end

* ------------------------------------------------------------------------------
* Result
* ------------------------------------------------------------------------------
* A miss prints the current at both ends of the length range. The two loads
* are equal fixtures, so one pass gives both ends.
let error1 = ebest[0]
let error2 = ebest[1]
if vecmax(ebest) ge 0.01
  alterparam lload1 = $&lshort
  alterparam lload2 = $&llong
  reset
  tran 1n 4u 0 20n
  meas tran ishort avg i(vload1) from=3u to=4u
  meas tran ilong  avg i(vload2) from=3u to=4u
  let ishort_ua = 1e6*ishort
  let ilong_ua  = 1e6*ilong
  let lshort_um = 1e6*lshort
  let llong_um  = 1e6*llong
  echo trim missed: $&ishort_ua uA at $&lshort_um um and $&ilong_ua uA at $&llong_um um, domain 1 off by $&error1, domain 2 off by $&error2
end

let length1 = lbest[0]
let length2 = lbest[1]
alterparam lload1 = $&length1
alterparam lload2 = $&length2
alterparam test_level = $&levelrun
reset
.endc
