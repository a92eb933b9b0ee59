PAUFLO cellstates: one MSB cell through OFF, ON, PRE, FLOAT, ON, OFF, PRE, FLOAT and OFF under mismatch
* Each state lasts one 5 ns clk period with the LO running. At the end of each state the two level-shifter
* latches and the PRE clamp must sit where the state puts them; wrong_states counts those that do not.
.param f0=2.44e9 tedge=30p

Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}
Vbench vdd_bench 0 {vdd}
Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlop lop_s lo_p 50
Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlon lon_s lo_n 50
Xlodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd_bench 0 pa_lodrv
Xbias vcasn vcasp vpb vdd2 0 pa_bias

* en and fl for the sequence
Ven en_s 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)
Vfl fl_s 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
Ren en_s en_i 200
Rfl fl_s fl_i 200
Xden en en_i vdd_bench 0 sg13g2_buf_2
Xdfl fl fl_i vdd_bench 0 sg13g2_buf_2

* the summing node as the other cells hold it: DC to ground through the balun, 0.9 pF of array
Rrf rf 0 50
Crf rf 0 0.9p
Xcell rf plate lo_an lo_ap en fl vcasn vcasp vpb vdd vdd2 0 pa_cell
.ic v(xcell.h)={vdd} v(xcell.hb)={vdd2} v(xcell.q)={vdd2} v(xcell.qb)={vdd}

.tran 5p 45n
.control
run
let f0 = 2.44e9
rusage time

* expected latch and clamp levels at the end of each state, as 1 (high rail) or 0 (low rail):
* on latch h (vdd2 in ON, vdd otherwise), hold latch q (vdd2 in OFF and PRE), PRE clamp a (vdd in PRE).
* In ON both switch gates must also follow the LO: N1's gate (gn) and P1's coupled gate (gpp) each
* swing by at least half of vdd over the state's last LO cycle.
compose on_expected values 0 1 0 0 1 0 0 0 0
compose hold_expected values 1 0 1 0 0 1 1 0 1
compose pre_expected values 0 0 1 0 0 0 1 0 0
let wrong = 0
let k = 0
while k < 9
  let at = 5e-9*(k + 1) - 0.2e-9
  meas tran h_now find v(xcell.h) at=$&at
  meas tran hb_now find v(xcell.hb) at=$&at
  meas tran q_now find v(xcell.q) at=$&at
  meas tran qb_now find v(xcell.qb) at=$&at
  meas tran a_now find v(xcell.a) at=$&at
  meas tran top find v(vdd2) at=$&at
  meas tran mid find v(vdd) at=$&at
  let swing = top - mid
  let on_level = (h_now - mid)/swing
  let onb_level = (hb_now - mid)/swing
  let hold_level = (q_now - mid)/swing
  let holdb_level = (qb_now - mid)/swing
  let bad = 0
  if abs(on_level - on_expected[k]) > 0.2
    let bad = 1
  end
  if abs(onb_level - (1 - on_expected[k])) > 0.2
    let bad = 1
  end
  if abs(hold_level - hold_expected[k]) > 0.2
    let bad = 1
  end
  if abs(holdb_level - (1 - hold_expected[k])) > 0.2
    let bad = 1
  end
  if pre_expected[k] = 1
    if abs(a_now - mid) > 0.1*mid
      let bad = 1
    end
  end
  let n_swing = 0
  let p_swing = 0
  if on_expected[k] = 1
    let from = at - 1/f0
    meas tran n_swing pp v(xcell.gn) from=$&from to=$&at
    meas tran p_swing pp v(xcell.gpp) from=$&from to=$&at
    if n_swing < 0.5*mid
      let bad = 1
    end
    if p_swing < 0.5*mid
      let bad = 1
    end
  end
  echo "state $&k on latch $&on_level hold latch $&hold_level clamp $&a_now gate swings $&n_swing $&p_swing wrong $&bad"
  let wrong = wrong + bad
  let k = k + 1
end
echo "wrong_states = $&wrong"
.endc
.end
