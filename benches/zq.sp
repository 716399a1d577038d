zq replica decisions and driver impedance

* kayem/zq_bench.py writes zq_sources.sp. For the replica's decisions it holds the reference,
* the slot times and the PWL sources of the codes, sel_pd, chop and the comparator clock, one
* slot per decision, and may hold nodesets for the operating point. For the impedance it holds
* the pull-up and pull-down codes.

.include zq_sources.sp

* SUPPLY
Vsupply vdd 0 {vdd}

.if (impedance == 0)
.include circuits/parent/zq_replica.sp

* LOGIC STAND-INS
Rpu0 pu0source pu0 1k
Rpu1 pu1source pu1 1k
Rpu2 pu2source pu2 1k
Rpu3 pu3source pu3 1k
Rpu4 pu4source pu4 1k
Rpu5 pu5source pu5 1k
Rpd0 pd0source pd0 1k
Rpd1 pd1source pd1 1k
Rpd2 pd2source pd2 1k
Rpd3 pd3source pd3 1k
Rpd4 pd4source pd4 1k
Rpd5 pd5source pd5 1k
Rselpd selpdsource selpd 1k
Rchop chopsource chop 1k
Rclock clocksource clock 1k
Cw_pu0 pu0 0 {cwire*cfactor}
Cw_pu1 pu1 0 {cwire*cfactor}
Cw_pu2 pu2 0 {cwire*cfactor}
Cw_pu3 pu3 0 {cwire*cfactor}
Cw_pu4 pu4 0 {cwire*cfactor}
Cw_pu5 pu5 0 {cwire*cfactor}
Cw_pd0 pd0 0 {cwire*cfactor}
Cw_pd1 pd1 0 {cwire*cfactor}
Cw_pd2 pd2 0 {cwire*cfactor}
Cw_pd3 pd3 0 {cwire*cfactor}
Cw_pd4 pd4 0 {cwire*cfactor}
Cw_pd5 pd5 0 {cwire*cfactor}
Cw_selpd selpd 0 {cwire*cfactor}
Cw_chop chop 0 {cwire*cfactor}
Cw_clock clock 0 {cwire*cfactor}

* REPLICA
Xzq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 selpd chop clock rzq q vdd 0 zq_replica
Cw_rzq rzq 0 {cwire*cfactor}
Cw_q q 0 {cwire*cfactor}

* REFERENCE RESISTOR
* RZQ is an off-chip precision part, so it takes no on-chip resistor spread from rfactor.
Rzq rzq 0 {reference_ohm}

* FLIP-FLOP INPUT STAND-IN
Nqloadp qload q vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nqloadn qload q 0 0 nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cw_qload qload 0 {cwire*cfactor}

.else
.include circuits/parent/driver.sp

* SERIALISER AND LOGIC STAND-INS
Vdata datasource 0 {vdd}
Rdata datasource data 1k
Vpu0 pu0 0 {vdd*(floor(pull_up_code/1) - 2*floor(pull_up_code/2))}
Vpu1 pu1 0 {vdd*(floor(pull_up_code/2) - 2*floor(pull_up_code/4))}
Vpu2 pu2 0 {vdd*(floor(pull_up_code/4) - 2*floor(pull_up_code/8))}
Vpu3 pu3 0 {vdd*(floor(pull_up_code/8) - 2*floor(pull_up_code/16))}
Vpu4 pu4 0 {vdd*(floor(pull_up_code/16) - 2*floor(pull_up_code/32))}
Vpu5 pu5 0 {vdd*(floor(pull_up_code/32) - 2*floor(pull_up_code/64))}
Vpd0 pd0 0 {vdd*(floor(pull_down_code/1) - 2*floor(pull_down_code/2))}
Vpd1 pd1 0 {vdd*(floor(pull_down_code/2) - 2*floor(pull_down_code/4))}
Vpd2 pd2 0 {vdd*(floor(pull_down_code/4) - 2*floor(pull_down_code/8))}
Vpd3 pd3 0 {vdd*(floor(pull_down_code/8) - 2*floor(pull_down_code/16))}
Vpd4 pd4 0 {vdd*(floor(pull_down_code/16) - 2*floor(pull_down_code/32))}
Vpd5 pd5 0 {vdd*(floor(pull_down_code/32) - 2*floor(pull_down_code/64))}
Cw_data data 0 {cwire*cfactor}

* DRIVER AND PAD
Xdriver data pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vdd 0 driver
Xpad pad vdd 0 pad
Cw_pad pad 0 {cwire*cfactor}

* PAD HOLD
* A 1 milliohm path to VDDQ/2 holds the pad there, and the current in Vhold is the driver's.
Rhold pad hold 1m
Vhold hold 0 {vdd/2}

.endif

.control
set num_threads=1

if impedance = 0 & operating_point = 1

  * OPERATING POINT
  * At the first slot's codes, printed for the nodesets of decks that start where this one does.
  op
  print all > zq_op.txt

end
if impedance = 0 & operating_point = 0
if walk = 1

  * WALK
  * The deck takes the codes that zq_control asks for, in its order: from first_code, one code a
  * slot in the direction of the first decision until the decision turns, with chop low, then
  * again from first_code with chop high. Each slot's codes and clock are set as the slot
  * begins, with the waits of a table deck's slot (settle, the largest leg turned off, the chop
  * swap and the codes far from the guess), and its q is read read_after past the clock's fall,
  * when the next slot begins. A walk that reaches code 1 or 62 still going stops, as the logic
  * fails there. The script runs the logic on these decisions as on a table's.
  let half = supply/2
  let code = first_code
  let chop_state = 0
  let first = 1
  let up = 0
  let slot = 0
  let start = 0
  let walking = 1
  let previous_code = code
  let previous_chop = chop_state
  while walking = 1
    let far = 0
    if abs(code - guess) > near
      let far = 1
    end
    if slot = 0
      let wait = first_settle
    else
      let wait = settle_near
      if far = 1
        let wait = settle_far
      end
      let largest = 0
      let unit = 1
      foreach bit 0 1 2 3 4 5
        let was_on = floor(previous_code/unit) - 2*floor(previous_code/(2*unit))
        let is_on = floor(code/unit) - 2*floor(code/(2*unit))
        if was_on = 1 & is_on = 0
          let largest = unit
        end
        let unit = 2*unit
      end
      let wait = wait + settle_per_unit*largest
      if chop_state <> previous_chop & wait < chop_settle
        let wait = chop_settle
      end
      let code_end = start + edge
      let was0 = supply*(floor(previous_code/1) - 2*floor(previous_code/2))
      let new0 = supply*(floor(code/1) - 2*floor(code/2))
      let was1 = supply*(floor(previous_code/2) - 2*floor(previous_code/4))
      let new1 = supply*(floor(code/2) - 2*floor(code/4))
      let was2 = supply*(floor(previous_code/4) - 2*floor(previous_code/8))
      let new2 = supply*(floor(code/4) - 2*floor(code/8))
      let was3 = supply*(floor(previous_code/8) - 2*floor(previous_code/16))
      let new3 = supply*(floor(code/8) - 2*floor(code/16))
      let was4 = supply*(floor(previous_code/16) - 2*floor(previous_code/32))
      let new4 = supply*(floor(code/16) - 2*floor(code/32))
      let was5 = supply*(floor(previous_code/32) - 2*floor(previous_code/64))
      let new5 = supply*(floor(code/32) - 2*floor(code/64))
      if side = 0
        alter @vpu0[pwl] = [ 0 $&was0 $&start $&was0 $&code_end $&new0 ]
        alter @vpu1[pwl] = [ 0 $&was1 $&start $&was1 $&code_end $&new1 ]
        alter @vpu2[pwl] = [ 0 $&was2 $&start $&was2 $&code_end $&new2 ]
        alter @vpu3[pwl] = [ 0 $&was3 $&start $&was3 $&code_end $&new3 ]
        alter @vpu4[pwl] = [ 0 $&was4 $&start $&was4 $&code_end $&new4 ]
        alter @vpu5[pwl] = [ 0 $&was5 $&start $&was5 $&code_end $&new5 ]
      else
        alter @vpd0[pwl] = [ 0 $&was0 $&start $&was0 $&code_end $&new0 ]
        alter @vpd1[pwl] = [ 0 $&was1 $&start $&was1 $&code_end $&new1 ]
        alter @vpd2[pwl] = [ 0 $&was2 $&start $&was2 $&code_end $&new2 ]
        alter @vpd3[pwl] = [ 0 $&was3 $&start $&was3 $&code_end $&new3 ]
        alter @vpd4[pwl] = [ 0 $&was4 $&start $&was4 $&code_end $&new4 ]
        alter @vpd5[pwl] = [ 0 $&was5 $&start $&was5 $&code_end $&new5 ]
      end
      let was_chop = supply*previous_chop
      let new_chop = supply*chop_state
      alter @vchop[pwl] = [ 0 $&was_chop $&start $&was_chop $&code_end $&new_chop ]
    end
    let high = clock_high_near
    if far = 1
      let high = clock_high_far
    end
    let rise = start + wait
    let rise_end = rise + edge
    let fall = rise_end + high
    let fall_end = fall + edge
    let read_at = fall + read_after
    alter @vclock[pwl] = [ 0 0 $&rise 0 $&rise_end $&supply $&fall $&supply $&fall_end 0 ]
    delete all
    stop when time > $&read_at
    if slot = 0
      tran 1p 1u 0 $&max_step
    else
      resume
    end
    let millivolts = 1000*v(q)[length(time) - 1]
    echo "walk_chop_$&slot = $&chop_state"
    echo "walk_code_$&slot = $&code"
    echo "q_mv_$&slot = $&millivolts"
    let decision = 0
    if millivolts > 1000*half
      let decision = 1
    end
    let above = decision + chop_state - 2*decision*chop_state
    let past = above
    if side = 1
      let past = 1 - above
    end
    let previous_code = code
    let previous_chop = chop_state
    let finished = 0
    if first = 1
      let up = 1 - past
      let first = 0
    else
      if up = 1
        let finished = past
      else
        let finished = 1 - past
      end
    end
    if finished = 0
      if up = 1
        if code = top_code - 1
          let walking = 0
        else
          let code = code + 1
        end
      else
        if code = 1
          let walking = 0
        else
          let code = code - 1
        end
      end
    else
      if chop_state = 0
        let chop_state = 1
        let code = first_code
        let first = 1
      else
        let walking = 0
      end
    end
    let slot = slot + 1
    if slot >= slot_limit
      let walking = 0
    end
    let start = time[length(time) - 1]
  end
  echo "walk_slots = $&slot"

else

  * DECISIONS
  * q is read just before the next clock edge, after the latch has resolved and held. Steps of
  * 1 ps cost three times those of 3 ps, so the script runs 4 ps first and a run that stops on a
  * time step too small is run again with max_step at 2 ps, then 1 ps. At 4 ps every decision
  * of the zq bench's decks at tt, at 0 and 100 C, was that of 3 ps; at 6 ps one of them, next to
  * the crossing, was not (doc/failures/zq-mismatch-bench-time.md).
  tran 1p $&stop_time 0 $&max_step
  let slot = 0
  while slot < slots
    let at = read_at_$&slot
    * a failed measure would keep this level, which no decision has
    let level = -1
    meas tran level find v(q) at=$&at
    let millivolts = 1000*level
    echo "q_mv_$&slot = $&millivolts"
    let slot = slot + 1
  end

end
end
if impedance = 1

  * PULL-UP, DATA HIGH
  op
  let supply = v(vdd)
  set supply = "$&supply"
  let ohm = (supply - v(pad))/i(Vhold)
  echo "pull_up_ohm = $&ohm"

  * PULL-DOWN, DATA LOW
  alter Vdata dc = 0
  op
  let ohm = -v(pad)/i(Vhold)
  echo "pull_down_ohm = $&ohm"

  * TERMINATION, PULL-DOWN LEGS OFF AND DATA HIGH
  alter Vdata dc = $supply
  foreach bit 0 1 2 3 4 5
    alter Vpd$bit dc = 0
  end
  op
  let ohm = ($supply - v(pad))/i(Vhold)
  echo "termination_ohm = $&ohm"

end
.endc
.end
