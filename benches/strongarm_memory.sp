StrongArm comparator memory bench: the threshold after a period that decides +20 mV and after one that decides -20 mV
* the offset bench's bisection without mismatch; a trial is two clock periods, the first at the fixed
* input vpre and the second at the trial's input vid, which is set while the clock is low
* the thresholds are positive when inp must sit above inn for qp to rise

* the largest bracket asked for, mV; make memory BRACKET=... sets it through signoff sim --at
.param memory_bracket_mv = 0.0390625
* the trial's input is a step on the grid of the last bracket, half a bracket off the window's
* ends, so that no trial lands on 0 V; halvings is set by the control section below
.param halvings = 10
.param step = 0
.param bracket = {0.04/pwr(2, halvings)}
.param vid = {bracket/2 - 0.02 + step*bracket}
.param vpre = 0
.param tper = {1/fclk}
.param tedge = 50p
.param tswitch = {1.25*tper}
.csparam tstop = {2*tper}
.csparam tread_pre = {tper-tedge}
.csparam tread = {2*tper-tedge}
.csparam supply = {vdd}
.csparam bracket_asked = {memory_bracket_mv*1e-3}

vdd vdd 0 {vdd}
* reset for the first half of each period, then the clock high until the period ends
vclk clk 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vinp srcp 0 pwl(0 {vcm+vpre/2} {tswitch} {vcm+vpre/2} {tswitch+tedge} {vcm+vid/2})
vinn srcn 0 pwl(0 {vcm-vpre/2} {tswitch} {vcm-vpre/2} {tswitch+tedge} {vcm-vid/2})
rinp srcp inp {rsrc}
rinn srcn inn {rsrc}
xdut clk inp inn qp qn vdd 0 strongarm
cqp qp 0 5f
cqn qn 0 5f

.control
set void = 0
set trials = 0

* halvings of the 40 mV window until the bracket is no larger than the one asked for
let width = 0.04
let bracket = width
let halvings = 0
if bracket_asked le 0
  echo "memory run void: the bracket asked for is not positive"
  set void = 1
else
  while bracket gt bracket_asked*(1 + 1e-9)
    let bracket = bracket/2
    let halvings = halvings + 1
  end
  * the steps of the grid pass through echo's six digits, which hold 2^19 exactly but not 2^20
  if halvings gt 19
    echo "memory run void: the bracket asked for needs more than 19 halvings"
    set void = 1
  end
end
set halvings = "$&halvings"
alterparam halvings = $halvings
let last = 2^halvings
set last = "$&last"
let trials_each = halvings + 2
set trials_each = "$&trials_each"

foreach pre 0.02 -0.02
  if $void ne 0
    break
  end
  if $pre gt 0
    set side = high
    set expected = 1
  else
    set side = low
    set expected = -1
  end

  * the bisection runs on the steps of the grid: 0 and last are the window's ends
  set lo = 0
  set hi = $last
  set at = $lo
  set n = 0

  while $n lt $trials_each
    alterparam vpre = $pre
    alterparam step = $at
    reset
    tran 1p $&tstop 0 5p
    meas tran pre_qp find v(qp) at=$&tread_pre
    meas tran pre_qn find v(qn) at=$&tread_pre
    meas tran qp_end find v(qp) at=$&tread
    meas tran qn_end find v(qn) at=$&tread
    * a decision is one output above 90% of vdd and the other under 10%
    let high = 0.9*supply
    let low = 0.1*supply
    let sense = ((pre_qp gt high) and (pre_qn lt low)) - ((pre_qn gt high) and (pre_qp lt low))
    set preceding = "$&sense"
    let sense = ((qp_end gt high) and (qn_end lt low)) - ((qn_end gt high) and (qp_end lt low))
    set decision = "$&sense"
    let vid_mv = (bracket/2 - width/2 + $at*bracket)*1e3
    set vid_mv = "$&vid_mv"
    destroy all
    let next = $n + 1
    set n = "$&next"
    let next = $trials + 1
    set trials = "$&next"
    echo "after $side, trial $n at vid $vid_mv mV: preceding decision $preceding at $pre V, decision $decision"

    if $preceding ne $expected
      echo "memory run void: the period before trial $n decided $preceding at vpre $pre V"
      set void = 1
      break
    end
    if $decision eq 0
      echo "memory run void: trial $n after $side made no decision"
      set void = 1
      break
    end
    if $n eq 1
      if $decision ne -1
        echo "memory run void: the window's low end decided $decision after $side"
        set void = 1
        break
      end
      set at = $hi
    else
      if $n eq 2
        if $decision ne 1
          echo "memory run void: the window's high end decided $decision after $side"
          set void = 1
          break
        end
      else
        if $decision eq 1
          set hi = $at
        else
          set lo = $at
        end
      end
      let middle = ($lo + $hi)/2
      set at = "$&middle"
    end
  end

  * the middle of the last bracket
  let threshold = (bracket/2 - width/2 + ($lo + $hi)/2*bracket)*1e3
  if $expected eq 1
    let after_high = threshold
  else
    let after_low = threshold
  end
end

echo "trials = $trials"
if $void eq 0
  * print, unlike echo, gives the figures to numdgt digits
  let threshold_after_high_mv = after_high
  let threshold_after_low_mv = after_low
  let memory_mv = abs(after_high - after_low)
  let memory_bracket_mv = bracket*1e3
  let memory_judged_mv = memory_mv + memory_bracket_mv
  print threshold_after_high_mv
  print threshold_after_low_mv
  print memory_mv
  print memory_bracket_mv
  print memory_judged_mv
else
  echo "no thresholds and no memory are printed"
end
.endc

.end
