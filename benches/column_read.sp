column16 read into sa_latch, cells 0 and 15 with both data, and the latch's memory after each read

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* timing rules, in cycles of 2.2 ns counted from the fall of PRE_N at the driver inputs
* the precharge lasts 1.0 ns, and PRE_N rises 0.1 ns before the word line
* SAE rises 0.15 ns after the word line, the fixed delay of the read
* the word line falls 0.55 ns after SAE rises, SAE falls 0.2 ns later and PRE_N 0.2 ns after that
* a write holds its driver from the rise of PRE_N until 0.1 ns after the word line falls

* the cycles write cell 0, read it, sense with no word line, write cell 0 back, write cell 15, read it
* and sense with no word line, once for each value of read_data
* the cells not read hold the other data from .ic, so that their leakage works against the read
.param read_data=1
Vprecharge precharge 0 pulse(0 {vdd} 1.0n 50p 50p 1.15n 2.2n)
Vword0 word0 0 pwl(0 0 1.1n 0 1.15n {vdd} 1.8n {vdd} 1.85n 0 3.3n 0 3.35n {vdd} 4.0n {vdd} 4.05n 0
+ 7.7n 0 7.75n {vdd} 8.4n {vdd} 8.45n 0)
Vword15 word15 0 pwl(0 0 9.9n 0 9.95n {vdd} 10.6n {vdd} 10.65n 0 12.1n 0 12.15n {vdd} 12.8n {vdd} 12.85n 0)
Venable enable 0 pwl(0 0 3.45n 0 3.5n {vdd} 4.2n {vdd} 4.25n 0 5.65n 0 5.7n {vdd} 6.4n {vdd} 6.45n 0
+ 12.25n 0 12.3n {vdd} 13.0n {vdd} 13.05n 0 14.45n 0 14.5n {vdd} 15.2n {vdd} 15.25n 0)
Vwrite_bl write_bl 0 pwl(0 0 1.0n 0 1.05n {vdd * (1 - read_data)} 1.9n {vdd * (1 - read_data)} 1.95n 0
+ 7.6n 0 7.65n {vdd * read_data} 8.5n {vdd * read_data} 8.55n 0
+ 9.8n 0 9.85n {vdd * (1 - read_data)} 10.7n {vdd * (1 - read_data)} 10.75n 0)
Vwrite_blb write_blb 0 pwl(0 0 1.0n 0 1.05n {vdd * read_data} 1.9n {vdd * read_data} 1.95n 0
+ 7.6n 0 7.65n {vdd * (1 - read_data)} 8.5n {vdd * (1 - read_data)} 8.55n 0
+ 9.8n 0 9.85n {vdd * read_data} 10.7n {vdd * read_data} 10.75n 0)

* column, write drivers and sense amplifier
Xprecharge precharge pre_n vdd vss pre_n_driver
Xword_driver0 word0 wl0 vdd vss column_word_line_driver
Xword_driver15 word15 wl15 vdd vss column_word_line_driver
Xcolumn bl blb wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 pre_n vdd vss column16
Xwrite_bl write_bl bl vdd vss write_driver
Xwrite_blb write_blb blb vdd vss write_driver
Xdriver enable sae vdd vss sae_driver
Xlatch bl blb sae pre_n dout doutb vdd vss sa_latch
Xload_dout dout vdd vss fo4_load
Xload_doutb doutb vdd vss fo4_load

.ic v(xcolumn.q0)={vdd * (1 - read_data)} v(xcolumn.qb0)={vdd * read_data}
.ic v(xcolumn.q1)={vdd * (1 - read_data)} v(xcolumn.qb1)={vdd * read_data}
.ic v(xcolumn.q2)={vdd * (1 - read_data)} v(xcolumn.qb2)={vdd * read_data}
.ic v(xcolumn.q3)={vdd * (1 - read_data)} v(xcolumn.qb3)={vdd * read_data}
.ic v(xcolumn.q4)={vdd * (1 - read_data)} v(xcolumn.qb4)={vdd * read_data}
.ic v(xcolumn.q5)={vdd * (1 - read_data)} v(xcolumn.qb5)={vdd * read_data}
.ic v(xcolumn.q6)={vdd * (1 - read_data)} v(xcolumn.qb6)={vdd * read_data}
.ic v(xcolumn.q7)={vdd * (1 - read_data)} v(xcolumn.qb7)={vdd * read_data}
.ic v(xcolumn.q8)={vdd * (1 - read_data)} v(xcolumn.qb8)={vdd * read_data}
.ic v(xcolumn.q9)={vdd * (1 - read_data)} v(xcolumn.qb9)={vdd * read_data}
.ic v(xcolumn.q10)={vdd * (1 - read_data)} v(xcolumn.qb10)={vdd * read_data}
.ic v(xcolumn.q11)={vdd * (1 - read_data)} v(xcolumn.qb11)={vdd * read_data}
.ic v(xcolumn.q12)={vdd * (1 - read_data)} v(xcolumn.qb12)={vdd * read_data}
.ic v(xcolumn.q13)={vdd * (1 - read_data)} v(xcolumn.qb13)={vdd * read_data}
.ic v(xcolumn.q14)={vdd * (1 - read_data)} v(xcolumn.qb14)={vdd * read_data}
.ic v(xcolumn.q15)={vdd * (1 - read_data)} v(xcolumn.qb15)={vdd * read_data}

.control
set failed = 0
set wrong = 0
set lost = 0
set unread = 0
let t_read_ps = 0
let split_q_mv = 1e9
let split_bl_mv = 1e9
let memory_mv = 0
set memory_found = 1

foreach data 1 0
  alterparam read_data = $data
  reset
  tran 1p 15.4n 0 2p
  let supply = v(vdd)[0]
  let half = supply / 2
  let split_q = v(xlatch.q) - v(xlatch.qb)
  let split_bl = v(bl) - v(blb)
  if $data = 1
    let sense = 1
    set right = dout
    set other = doutb
  else
    let sense = -1
    set right = doutb
    set other = dout
  end

  * read cycles 1 and 5, each followed by a cycle with no word line
  foreach cell 0 15
    if $cell = 0
      let start = 2.2n
    else
      let start = 11.0n
    end
    let stop = start + 2.2n
    let after = stop + 2.2n
    let judge = start + 2.0n
    let end_of_cycle = start + 2.15n

    * a measure that finds no crossing leaves its time at -1
    let word_at = -1
    let enable_at = -1
    let out_at = -1
    let memory_at = -1
    meas tran word_at when v(wl$cell)=$&half rise=1 from=$&start to=$&stop
    meas tran enable_at when v(sae)=$&half rise=1 from=$&start to=$&stop
    meas tran out_at when v($right)=$&half rise=1 from=$&start to=$&stop
    meas tran memory_at when v(sae)=$&half rise=1 from=$&stop to=$&after

    if word_at > 0 & enable_at > 0
      meas tran q_at find split_q at=$&enable_at
      meas tran bl_at find split_bl at=$&enable_at
      meas tran right_at find v($right) at=$&judge
      meas tran other_at find v($other) at=$&judge
      meas tran kept_at find v(xcolumn.q$cell) at=$&end_of_cycle
      meas tran kept_b_at find v(xcolumn.qb$cell) at=$&end_of_cycle
      let develop_ps = (enable_at - word_at) * 1e12
      let q_mv = sense * q_at * 1e3
      let bl_mv = sense * bl_at * 1e3
      echo read cell $cell data $data develop_ps $&develop_ps split_bl_mv $&bl_mv split_q_mv $&q_mv
      if q_mv < split_q_mv
        let split_q_mv = q_mv
      end
      if bl_mv < split_bl_mv
        let split_bl_mv = bl_mv
      end

      * right sign of at least 50 mV at q, and the right output high with the other low
      if q_mv < 50 | right_at < 0.75 * supply | other_at > 0.25 * supply
        set wrong = 1
      end
      if sense * (kept_at - kept_b_at) < half
        set lost = 1
      end

      * delay to the right output, which a wrong read never gives
      if out_at > 0
        let read_ps = (out_at - word_at) * 1e12
        if read_ps > t_read_ps
          let t_read_ps = read_ps
        end
      else
        set unread = 1
      end

      * memory in the sense of the decision just made
      if memory_at > 0
        meas tran memory_q find split_q at=$&memory_at
        meas tran memory_bl find split_bl at=$&memory_at
        let decision = sense
        if right_at < other_at
          let decision = -sense
        end
        let memory_q_mv = decision * memory_q * 1e3
        let memory_bl_mv = decision * memory_bl * 1e3
        echo memory cell $cell data $data split_bl_mv $&memory_bl_mv split_q_mv $&memory_q_mv
        if abs(memory_q_mv) > abs(memory_mv)
          let memory_mv = memory_q_mv
        end
      else
        set memory_found = 0
      end
    else
      echo read cell $cell data $data has no word-line or SAE crossing in its cycle
      set failed = 1
    end
  end
end

if $failed = 0
  let read_ok = 1
  if $wrong = 1
    let read_ok = 0
  end
  let cell_kept = 1
  if $lost = 1
    let cell_kept = 0
  end
  print read_ok
  print cell_kept
  print split_q_mv
  print split_bl_mv
  if $unread = 0
    print t_read_ps
  else
    echo the read delay is not printed because the right output did not rise in every read
  end
  if $memory_found = 1
    print memory_mv
  else
    echo the memory is not printed because SAE did not cross half VDD in a cycle with no word line
  end
else
  echo the read is not judged because a read cycle lacks a crossing
end
.endc

.end
