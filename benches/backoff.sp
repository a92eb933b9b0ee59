PAUFLO backoff: peak, then float mode at the trimmed operating point, state C around 6 dB and codes around 12 dB
* The enables follow F = max(fcount, F_MIN) as the decoder sets them, so only reachable states run.
* Each state's count and code go to backoff_states.txt for the post script. The search steers by the
* fundamental of v(out) over the same whole cycles that the post script measures.
.param f0=2.44e9 code=63 fset=0
.include $ROOT/benches/core_fixture.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* decoder constants F_MIN and F_NOM
let fmin = 30
let fnom = 36

* whole LO cycles
let f0 = 2.44e9
let w = 2*pi*f0
let cycles = 8
let earliest = 13
let longest = 60
let tstop = longest/f0 + 2e-12

* A state runs until its last 8 cycles pass the post script's settling limits, checked at every
* cycle end, so quick states stop early and slow ones get up to 25 ns. The 1% margin covers the
* 7 digits of the written record.
* The whole search gets a budget of LO cycles, counted and not timed, so that the deck stays within
* 6 runs of fullscale at its slowest corner on any machine (about 0.045 of a run a cycle). In the
* CI run on commit 5b9e388 a state on the extracted array settled in 15 to 17 cycles at tt and
* ff_cold but needed 20 to 42 at ss_hot and ss_cold, where the coupled P1 gates drifted, and every
* corner reached its 6 dB pair within 124 cycles; pa_cell's wider S_vpb since then settles a float
* state at ss_hot in 20 cycles rather than 43. The 12 dB states run while the budget lasts. A state
* that the budget cuts short is not recorded, and the deck writes backoff_budget.txt so that the post
* script can say why a point is missing.
let budget = 130
let used = 0
let amplitude_limit = 0.99*0.005
let current_limit = 0.99*0.01

* 6 dB and 12 dB below the peak, in amplitude
let ratio6 = 10^(-6/20)
let ratio12 = 10^(-12/20)

* first count of state C, inside the pairs seen at every corner (39 to 42)
let fstart = 41

let most = 12
let level = vector(64)*0
let codelevel = vector(64)*0
let k = 0
let mode = 0
let f = 0
let c = 63
let phase = 0
let previous_f = -1
let previous_v = 0
let pair = -1
let f12 = -1

while k < most
  * one state
  let fset_now = 0
  if mode = 1
    let fset_now = f
    if f < fmin
      let fset_now = fmin
    end
  end
  alterparam fset = $&fset_now
  alterparam code = $&c
  reset

  * run to each cycle end in turn until the last 8 cycles have settled, or the budget is spent
  let cap = longest
  if budget - used < longest
    let cap = budget - used
  end
  if cap < earliest
    echo "state $&k not run: $&cap cycles of the budget of $&budget are left"
    echo "$&budget $&used $&k" > backoff_budget.txt
    break
  end
  let last = earliest - 1
  let settled = 0
  let fresh = 1
  while settled = 0
    let last = last + 1
    let check = last/f0 + 1e-12
    delete all
    stop when time > $&check
    if fresh = 1
      tran 5p $&tstop
      set run = $curplot
      let fresh = 0
    else
      resume
    end
    setplot $run

    * fundamental of v(out) and mean rail current of each cycle, exact for the linear segments
    let n = length(time)
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let y0 = v(out)[0,n-2]
    let y1 = v(out)[1,n-1]
    let a0 = i(vvdd2)[0,n-2]
    let a1 = i(vvdd2)[1,n-1]
    let slope = (y1 - y0)/(t1 - t0)
    let aslope = (a1 - a0)/(t1 - t0)
    let amplitudes = vector(cycles)
    let currents = vector(cycles)
    let j = 0
    while j <= cycles
      let ta = (last - cycles + j)/f0
      let tb = ta + 1/f0
      if j = cycles
        let ta = (last - cycles)/f0
        let tb = last/f0
      end
      let s0 = t0 + (ta - t0)*(t0 lt ta)
      let s1 = t1 + (tb - t1)*(t1 gt tb)
      let inside = s1 gt s0
      let ya = y0 + slope*(s0 - t0)
      let yb = y0 + slope*(s1 - t0)
      let re = mean(inside*((yb*sin(w*s1) - ya*sin(w*s0))/w + slope*(cos(w*s1) - cos(w*s0))/w^2))*(n - 1)
      let im = mean(inside*((ya*cos(w*s0) - yb*cos(w*s1))/w + slope*(sin(w*s1) - sin(w*s0))/w^2))*(n - 1)
      let amplitude = 2*sqrt(re^2 + im^2)/(tb - ta)
      if j = cycles
        let window_amplitude = amplitude
      else
        let aa = a0 + aslope*(s0 - t0)
        let ab = a0 + aslope*(s1 - t0)
        let amplitudes[j] = amplitude
        let currents[j] = mean(inside*(aa + ab)*(s1 - s0))*(n - 1)*f0/2
      end
      let j = j + 1
    end
    let amplitude_spread = (vecmax(amplitudes) - vecmin(amplitudes))/mean(amplitudes)
    let current_spread = abs((vecmax(currents) - vecmin(currents))/mean(currents))
    set level_now = "$&window_amplitude"
    set spread_now = "$&amplitude_spread $&current_spread"
    set done_now = 0
    if amplitude_spread < amplitude_limit
      if current_spread < current_limit
        set done_now = 1
      end
    end
    if $done_now = 0
      if last >= cap
        set done_now = 3
        if last >= longest
          set done_now = 2
        end
      end
    end
    setplot const
    let settled = $done_now
  end

  let used = used + last
  if settled = 3
    echo "state $&k fset $&fset_now code $&c: cut short at $&last cycles, the budget of $&budget cycles is spent"
    echo "$&budget $&used $&k" > backoff_budget.txt
    break
  end
  setplot $run
  rusage time
  set name = backoff_{$&k}.txt
  wrdata $name v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
  echo "$&k $&mode $&fset_now $&c" >> backoff_states.txt

  * Back to the const plot, where the search's vectors live: a let in the transient's plot would
  * make new ones there, out of sight of the next state.
  setplot const
  destroy all
  let vr = $level_now
  echo "state $&k fset $&fset_now code $&c: $&last cycles, spreads $spread_now, amplitude $&vr"
  if settled = 2
    echo "state $&k did not settle in $&longest cycles"
    break
  end
  let k = k + 1

  * peak: then state C from the first count
  if phase = 0
    let peak = vr
    let target = vr*ratio6
    let target12 = vr*ratio12
    let phase = 1
    let mode = 1
    let f = fstart
    let c = 63
    continue
  end

  * state C at count f: step or jump toward the adjacent pair around 6 dB
  * With one count run, the jump comes from state C's divider: a floated cell loads the summing node
  * like a fraction a of an ON cell, so the output is (63 - F)/(63 - F + a F) of the peak, with a
  * fitted to this state. With two, it comes from the secant in log amplitude.
  if phase = 1
    let level[f] = vr
    let next = -1
    if previous_f < 0
      let ratio = vr/peak
      let load = (63 - f)*(1/ratio - 1)/f
      let crossing = 63*(1 - ratio6)/(1 - ratio6 + ratio6*load)
    else
      let slope = (ln(vr) - ln(previous_v))/(f - previous_f)
      let crossing = f + 100
      if slope < 0
        let crossing = f + (ln(target) - ln(vr))/slope
      end
    end
    if vr >= target
      let up = f + 1
      if level[up] > 0
        if level[up] < target
          let pair = f
        end
      end
      if pair < 0
        let next = up
        let guess = floor(crossing)
        if guess > next
          let next = guess
        end
        if next > 62
          let next = up
        end
      end
      if f >= 62
        echo "state C at 62 floated LSBs lies above 6 dB back-off"
        break
      end
    else
      let down = f - 1
      if f <= fmin
        echo "state C at F_MIN lies below 6 dB back-off"
        break
      end
      if level[down] >= target
        let pair = down
      else
        let next = down
        let guess = floor(crossing) + 1
        if guess < next
          let next = guess
        end
        if next < fmin
          let next = fmin
        end
      end
    end
    let previous_f = f
    let previous_v = vr
    if pair < 0
      if level[next] > 0
        echo "the 6 dB search would run count $&next again"
        break
      end
      let f = next
      continue
    end

    * 12 dB goes down the codes from the count of the pair nearer 6 dB, starting at the code
    * nearest the target if the output were proportional to the code
    let upper = pair + 1
    let above = level[pair]/target
    let below = target/level[upper]
    let f12 = pair
    if below < above
      let f12 = upper
    end
    let f = f12
    let codelevel[63 - f12] = level[f12]
    let previous_c = 63 - f12
    let previous_v = level[f12]
    let c = floor((63 - f12)*target12/level[f12] + 0.5)
    let phase = 2
    continue
  end

  * float codes at f12: step or jump to the adjacent pair around 12 dB
  if phase = 2
    let codelevel[c] = vr
    let slope = (previous_v - vr)/(previous_c - c)
    let previous_c = c
    let previous_v = vr
    if vr >= target12
      let down = c - 1
      if codelevel[down] > 0
        break
      end
      let next = down
      if slope > 0
        let guess = floor(c + (target12 - vr)/slope)
        if guess < next
          let next = guess
        end
      end
      if codelevel[next] > 0
        let next = down
      end
    else
      let up = c + 1
      if codelevel[up] > 0
        break
      end
      let next = up
      if slope > 0
        let guess = floor(c + (target12 - vr)/slope) + 1
        if guess > next
          let next = guess
        end
      end
      if codelevel[next] > 0
        let next = up
      end
    end
    let c = next
    if c < 1
      break
    end
    if c >= 63 - f12
      break
    end
  end
end
.endc
.end
