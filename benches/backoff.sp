PAUFLO backoff: peak, then float mode at the trimmed operating point, state C around 6 dB and codes around 12 dB
* The enables follow F = max(fcount, F_MIN) as the decoder sets them, so only reachable states run.
* Each state's count and code go to backoff_states.txt for the post script, which measures every state
* exactly; the rough RMS here only steers the search.
.param f0=2.44e9 code=63 fset=0
.include $ROOT/benches/core_fixture.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* decoder constants F_MIN and F_NOM, and the last 8 LO cycles of each 11 ns state; float-mode states
* need about 10 ns at ss_hot before the rail current settles to 1% from cycle to cycle
let fmin = 30
let fnom = 36
let stop = 11e-9
let from = stop - 8/2.44e9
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
  tran 5p 11n
  set name = backoff_{$&k}.txt
  wrdata $name v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
  rusage time
  meas tran vr RMS v(out) from=$&from to=$&stop
  echo "$&k $&mode $&fset_now $&c" >> backoff_states.txt

  * Back to the const plot, where the search's vectors live: a let after tran would make new ones
  * in the transient's plot, out of sight of the next state.
  set level_now = "$&vr"
  destroy all
  let vr = $level_now
  let k = k + 1

  * peak: then state C from F_NOM
  if phase = 0
    let target = vr/2
    let target12 = vr/4
    let phase = 1
    let mode = 1
    let f = fnom
    let c = 63
    continue
  end

  * state C at count f: step or jump toward the adjacent pair around 6 dB
  if phase = 1
    let level[f] = vr
    let next = -1
    if vr >= target
      let up = f + 1
      if level[up] > 0
        let pair = f
      else
        let next = up
        if previous_f >= 0
          let slope = (vr - previous_v)/(f - previous_f)
          if slope < 0
            let guess = floor(f + (target - vr)/slope)
            if guess > next
              let next = guess
            end
          end
        end
        if level[next] > 0
          let next = up
        end
      end
    else
      let down = f - 1
      if f <= fmin
        echo "state C at F_MIN lies below 6 dB back-off"
        break
      end
      if level[down] > 0
        let pair = down
      else
        let next = down
        if previous_f >= 0
          let slope = (vr - previous_v)/(f - previous_f)
          if slope < 0
            let guess = floor(f + (target - vr)/slope) + 1
            if guess < next
              let next = guess
            end
          end
        end
        if next < fmin
          let next = fmin
        end
        if level[next] > 0
          let next = down
        end
      end
    end
    let previous_f = f
    let previous_v = vr
    if pair < 0
      let f = next
      continue
    end

    * 12 dB goes down the codes from the count of the pair nearer 6 dB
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
    let c = floor((63 - f12)*target12/level[f12])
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
