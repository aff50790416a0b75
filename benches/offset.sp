sa_latch input offset by bisection, one mismatch sample a run

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* two cycles of the delay bench a trial, the first sensing a large input of the opposite sign,
* then PRE_N resets for 1.0 ns, and the second senses the trial input
* hold the second SAE and PRE_N high for 2 ns, because an input near the offset regenerates slowly
Vprecharge precharge 0 pwl(0 0 1.0n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 6.2n {vdd})
Venable enable 0 pwl(0 0 1.55n 0 1.6n {vdd} 2.2n {vdd} 2.25n 0 4.05n 0 4.1n {vdd} 6.2n {vdd})
Vfirst first 0 pulse(0 1 1.0n 50p 50p 1.4n 10n)
Vsecond second 0 pulse(0 1 3.5n 50p 50p 1.4n 10n)

* how far each bitline is lowered in each cycle, set by the search below
Vbl_first bl_first 0 0
Vbl_second bl_second 0 0
Vblb_first blb_first 0 0
Vblb_second blb_second 0 0
Bbl bl 0 V = v(vdd) - v(bl_first) * v(first) - v(bl_second) * v(second)
Bblb blb 0 V = v(vdd) - v(blb_first) * v(first) - v(blb_second) * v(second)

Xprecharge precharge pre_n vdd vss pre_n_driver
Xdriver enable sae vdd vss sae_driver
Xlatch bl blb sae pre_n dout doutb vdd vss sa_latch
Xload_dout dout vdd vss fo4_load
Xload_doutb doutb vdd vss fo4_load

.control
op
let range = v(vdd) / 2
let high = 0.75 * v(vdd)
let low = 0.25 * v(vdd)
let bottom = -range
set supply_high = $&high
set supply_low = $&low
set range = $&range
set lo = $&bottom
set hi = $&range
set trials = 16
set trial = 0
set failed = 0
set edge = 0

* read at the end of the second sense, DOUT high for BL above BLB
while $trial < $trials
  if $trial = 0
    let input = $hi
  else
    if $trial = 1
      let input = $lo
    else
      let input = ($lo + $hi) / 2
    end
  end
  if input >= 0
    alter vbl_first dc = $range
    alter vblb_first dc = 0
    alter vbl_second dc = 0
    alter vblb_second dc = $&input
  else
    let lowered = -input
    alter vbl_first dc = 0
    alter vblb_first dc = $range
    alter vbl_second dc = $&lowered
    alter vblb_second dc = 0
  end
  set input = $&input
  tran 2p 6.1n 0 5p
  meas tran dout_at find v(dout) at=6.05n
  meas tran doutb_at find v(doutb) at=6.05n
  set decision = 0
  if dout_at > $supply_high & doutb_at < $supply_low
    set decision = 1
  end
  if doutb_at > $supply_high & dout_at < $supply_low
    set decision = -1
  end
  echo trial $trial input $input decision $decision
  destroy all
  if $decision = 0
    set failed = 1
    break
  end

  * range edges first, since a latch that reads an edge wrong has an offset beyond the range
  if $trial = 0
    if $decision < 0
      set edge = $hi
      break
    end
  else
    if $trial = 1
      if $decision > 0
        set edge = $lo
        break
      end
    else
      if $decision > 0
        set hi = $input
      else
        set lo = $input
      end
    end
  end
  let next = $trial + 1
  set trial = $&next
end

if $failed = 1
  echo the offset is not printed because a trial left neither output decided
else
  if $edge = 0
    let vos_mv = ($lo + $hi) / 2 * 1000
  else
    let vos_mv = $edge * 1000
  end
  print vos_mv
end
.endc

.end
