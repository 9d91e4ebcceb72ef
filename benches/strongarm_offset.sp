StrongArm comparator offset bench: the input difference at which the decision flips, by bisection
* one comparator, driven through rsrc on each input; the sample's mismatch holds across trials
* a trial runs at the input difference vid, set by alterparam, for one preceding clock period and
* then the period whose decision is read, so that charge which a structure carries from one period
* to the next is seen as it runs at fclk; preceding = 0 starts every trial from the operating point
* offset_mv is positive when inp must sit above inn for qp to rise

.param vid = 0
.param preceding = 1
.param tper = {1/fclk}
.param tedge = 50p
.csparam tstop = {(preceding+1)/fclk}
.csparam tread = {(preceding+1)/fclk-tedge}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
* reset for the first half of every period, then the clock rises and holds high until it ends
vclk clk 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vinp srcp 0 {vcm+vid/2}
vinn srcn 0 {vcm-vid/2}
rinp srcp inp {rsrc}
rinn srcn inn {rsrc}
xdut clk inp inn qp qn vdd 0 strongarm
cqp qp 0 5f
cqn qn 0 5f

.control
* the window's two ends, then ten halvings: a bracket of 40 mV / 1024 = 39 uV
set lo = -0.02
set hi = 0.02
set at = $lo
set n = 0
set void = 0

while $n lt 12
  alterparam vid = $at
  reset
  * a 5 ps step reads the same offsets as 2 ps on eight samples, in half the time
  tran 1p $&tstop 0 5p
  * the decision of the trial: 1 where qp is high and qn low at the end of the last high phase, -1
  * for the reverse, 0 where neither holds (both high, or either between the rails)
  meas tran qp_end find v(qp) at=$&tread
  meas tran qn_end find v(qn) at=$&tread
  let high = 0.9*supply
  let low = 0.1*supply
  let sense = ((qp_end gt high) and (qn_end lt low)) - ((qn_end gt high) and (qp_end lt low))
  set decision = "$&sense"
  let next = $n + 1
  set n = "$&next"
  echo "trial $n at vid $at V: qp $&qp_end V, qn $&qn_end V, decision $decision"
  if $?offset_probe
    let vth = @m.xdut.xm20.msky130_fd_pr__nfet_01v8[vth]
    echo "vth_trial_$n = $&vth"
  end
  destroy all
  if $decision eq 0
    set void = 1
    break
  end
  if $n eq 1
    * the window's low end must read -1
    if $decision ne -1
      set void = 1
      break
    end
    set at = $hi
  else
    if $n eq 2
      * and its high end +1, or the decision does not change inside the window
      if $decision ne 1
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

echo "trials = $n"
if $void eq 0
  let offset = ($lo + $hi)/2*1e3
  let bracket = ($hi - $lo)*1e6
  echo "bracket_uv = $&bracket"
  echo "offset_mv = $&offset"
else
  echo "no flip of the decision inside the window from reset: no offset is printed"
end
.endc

.end
